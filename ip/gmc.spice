* ==========================================================
* gmc.spice  second-integrator Gm-C, folded, trimmed bias
* ==========================================================

* ----------------------------------------------------------
* core: divider, degenerated pair, folded cascode, bias
* ----------------------------------------------------------
.subckt gmc_core vdd vss inp inn outp outn vcm nb trim2 trim1 trim0 pf vcp vcn cmg

* bias input, trim units are single 2u fingers
xmb0  nb   nb   vss  vss  sg13_lv_nmos w=40u  l=2u   ng=20  $ 10 uA from ib, long against DIBL

* trimmed reference, 7 + 8 T2 + 4 T1 + 2 T0 fingers of about 0.68 uA
xmr0  pt   nb   vss  vss  sg13_lv_nmos w=14u  l=2u   ng=7   $ base half of I_C
xmr2  sw2  nb   vss  vss  sg13_lv_nmos w=16u  l=2u   ng=8   $ trim2, 4/7 of I_C
xmr1  sw1  nb   vss  vss  sg13_lv_nmos w=8u   l=2u   ng=4   $ trim1, 2/7 of I_C
xmr3  sw0  nb   vss  vss  sg13_lv_nmos w=4u   l=2u   ng=2   $ trim0, 1/7 of I_C
xms2  pt   trim2 sw2 vss  sg13_lv_nmos w=4u   l=0.13u ng=1  $ static trim switch
xms1  pt   trim1 sw1 vss  sg13_lv_nmos w=2u   l=0.13u ng=1  $ static trim switch
xms0  pt   trim0 sw0 vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ static trim switch
xmpt  pt   pt   vdd  vdd  sg13_lv_pmos w=16u  l=0.5u ng=4   $ 10 uA at code 100, 0.6 uA/um

* tail reference
* The tail copy sits under a replica input device so its Vds equals the tail's, because
* DIBL in these devices moves the current about 10 % per 0.1 V.
xmpn  nq   pt   vdd  vdd  sg13_lv_pmos w=16u  l=0.5u ng=4   $ 1/8 of a top source at the same Vds
xmpq  nt   vcp  nq   vdd  sg13_lv_pmos w=10u  l=0.5u ng=2   $ cascode holds the fold Vds so the tail tracks the top
xmri  nt   vcm  ntr  vss  sg13_lv_nmos w=2u   l=0.5u ng=1   $ 1/8 of one input device, gate at the x1 common mode
xmnt  ntr  nt   vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2   $ 1/8 of one tail

* fixed reference
xmnf  pf   nb   vss  vss  sg13_lv_nmos w=16u  l=2u   ng=8   $ 5 uA
xmpf  pf   pf   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   $ 0.63 uA/um, as the fixed top half

* cascode gate, 0.14 V of top-source Vds from the resistor drop
xrc   vdd  rc   vss  rppd w=0.5u l=54u                        $ 28 kOhm at 5 uA
xmpc  vcp  vcp  rc   vdd  sg13_lv_pmos w=4u   l=0.5u ng=1   $ density of the output cascode
xmnc  vcp  nb   vss  vss  sg13_lv_nmos w=16u  l=2u   ng=8   $ 5 uA

* sink cascode gate, 0.15 V of sink Vds from the resistor drop
xmpv  vcn  pf   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   $ 5 uA
xrv   vcn  vr   vss  rppd w=0.5u l=58u                        $ 30 kOhm
xmnv  vr   vr   vss  vss  sg13_lv_nmos w=4u   l=0.5u ng=1   $ density of the sink cascode

* input divider, 1/3 of x1 across the gates
xrd1  inp  gp   vss  rppd w=0.5u l=38.5u                      $ 20 kOhm
xrd2  gp   gn   vss  rppd w=0.5u l=38.5u                      $ 20 kOhm
xrd3  gn   inn  vss  rppd w=0.5u l=38.5u                      $ 20 kOhm

* degenerated pair, drains cross-folded so gp up moves outp up
xm1   fn   gp   sp   vss  sg13_lv_nmos w=16u  l=0.5u ng=4   $ 5 uA/um, smallest W with 0.15 V on the tail at slow_cold
xm2   fp   gn   sn   vss  sg13_lv_nmos w=16u  l=0.5u ng=4   $ 5 uA/um, smallest W with 0.15 V on the tail at slow_cold
xrs   sp   sn   vss  rppd w=1u   l=11.8u                      $ 3.1 kOhm, 56 uS at code 100: k2 = 1 on the drawn core's 1.20 pF C_T
xmt1  sp   nt   vss  vss  sg13_lv_nmos w=80u  l=1u   ng=16  $ 75 uA tail, Vdsat under 0.12 V
xmt2  sn   nt   vss  vss  sg13_lv_nmos w=80u  l=1u   ng=16  $ 75 uA tail, Vdsat under 0.12 V

* folding sources, trimmed part tracks the tail
xmta  fp   pt   vdd  vdd  sg13_lv_pmos w=132u l=0.5u ng=33  $ one finger over 8x, covers the tail DIBL excess
xmtb  fn   pt   vdd  vdd  sg13_lv_pmos w=132u l=0.5u ng=33  $ one finger over 8x, covers the tail DIBL excess
xmfa  fp   pf   vdd  vdd  sg13_lv_pmos w=72u  l=0.5u ng=18  $ 45 uA branch current
xmfb  fn   pf   vdd  vdd  sg13_lv_pmos w=72u  l=0.5u ng=18  $ 45 uA branch current

* output cascodes and sinks
xmca  outp vcp  fp   vdd  sg13_lv_pmos w=48u  l=0.5u ng=12  $ 0.94 uA/um, Vdsat near 0.1 V
xmcb  outn vcp  fn   vdd  sg13_lv_pmos w=48u  l=0.5u ng=12  $ 0.94 uA/um, Vdsat near 0.1 V
xmqa  outp vcn  qa   vss  sg13_lv_nmos w=32u  l=0.5u ng=8   $ cascode, a bare sink gives only about 30 kOhm
xmqb  outn vcn  qb   vss  sg13_lv_nmos w=32u  l=0.5u ng=8   $ cascode, a bare sink gives only about 30 kOhm
xmka  qa   cmg  vss  vss  sg13_lv_nmos w=44u  l=0.5u ng=11  $ 45 uA, 4.7x the CMFB diode
xmkb  qb   cmg  vss  vss  sg13_lv_nmos w=44u  l=0.5u ng=11  $ 45 uA, 4.7x the CMFB diode

.ends gmc_core

* ----------------------------------------------------------
* common-mode feedback, two pairs sensing y against vcm
* ----------------------------------------------------------
.subckt gmc_cmfb vdd vss senp senn vcm nb pf vcp vcn cmg

* pairs, sense side 1.75x wide to sit y below vcm
xma1  ps   senp ta   vss  sg13_lv_nmos w=7u   l=0.5u ng=2   $ weak inversion at 2.5 uA
xma2  cmt  vcm  ta   vss  sg13_lv_nmos w=4u   l=0.5u ng=1   $ narrower reference side sets the y offset
xmb1  ps   senn tb   vss  sg13_lv_nmos w=7u   l=0.5u ng=2   $ weak inversion at 2.5 uA
xmb2  cmt  vcm  tb   vss  sg13_lv_nmos w=4u   l=0.5u ng=1   $ narrower reference side sets the y offset
xmta  ta   nb   vss  vss  sg13_lv_nmos w=24u  l=2u   ng=12  $ 6 uA tail
xmtb  tb   nb   vss  vss  sg13_lv_nmos w=24u  l=2u   ng=12  $ 6 uA tail

* sense current mirrored onto the control node
xmps  ps   ps   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   $ 6 uA diode
xmpm  cmt  ps   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   $ 1:1 mirror
xmpi  iq   pf   vdd  vdd  sg13_lv_pmos w=13.5u l=0.5u ng=3  $ standing current, about 1/5 of a sink
xmpj  cmt  vcp  iq   vdd  sg13_lv_pmos w=10u  l=0.5u ng=2   $ cascode, same Vds as the fixed top source

* Lift the pair drains 0.27 V above the diode so the vcm-side pair stays saturated at fast_hot.
xrl   cmt  cmg  vss  rppd w=0.5u l=58u                        $ 30 kOhm
xcl   cmt  cmg  cap_cmim w=8.2u l=8.2u                       $ 100 fF, bypasses the shift so cmt adds no pole
xmdc  cmg  vcn  mdd  vss  sg13_lv_nmos w=9.4u l=0.5u ng=2   $ cascode, gives the diode the sink's Vds
xmd   mdd  cmg  vss  vss  sg13_lv_nmos w=9.4u l=0.5u ng=2   $ 1/4.7 of one output sink

.ends gmc_cmfb

* ----------------------------------------------------------
* top
* ----------------------------------------------------------
* The CMFB is a separate subcircuit so a testbench can open the CM loop at its sense gates.
.subckt gmc vdd vss inp inn outp outn vcm ib trim2 trim1 trim0
xcore vdd vss inp inn outp outn vcm ib trim2 trim1 trim0 pf vcp vcn cmg gmc_core
xcmfb vdd vss outp outn vcm ib pf vcp vcn cmg gmc_cmfb
.ends gmc
