* ==========================================================
* ladder.spice  reference ladder for the quantizer thresholds
* ==========================================================
.subckt ladder vrefp vrefn t5 t6 t7

* The ladder has no vss pin, so the resistor bodies take vrefn as their substrate tie.
xr1   vrefn  n1     vrefn  rppd w=1u l=7.4u                        $ 2 kOhm, 66.7 mV a segment at 33 uA
xr2   n1     n2     vrefn  rppd w=1u l=7.4u
xr3   n2     n3     vrefn  rppd w=1u l=7.4u
xr4   n3     n4     vrefn  rppd w=1u l=7.4u
xr5   n4     t5     vrefn  rppd w=1u l=7.4u
xr6   t5     t6     vrefn  rppd w=1u l=7.4u
xr7   t6     t7     vrefn  rppd w=1u l=7.4u
xr8   t7     n8     vrefn  rppd w=1u l=7.4u
xr9   n8     n9     vrefn  rppd w=1u l=7.4u
xr10  n9     n10    vrefn  rppd w=1u l=7.4u
xr11  n10    n11    vrefn  rppd w=1u l=7.4u
xr12  n11    vrefp  vrefn  rppd w=1u l=7.4u

.ends ladder
