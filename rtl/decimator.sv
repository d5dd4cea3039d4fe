// ==========================================================
// decimator.sv  sinc-cubed decimator by 4, 320 MS/s to 80 MS/s
// ==========================================================

module decimator (
    input  logic              clk160,
    input  logic              rst_n,
    input  logic        [2:0] d,
    output logic signed [8:0] word,
    output logic              valid
);

    // Thermometer count t to the signed level 2t - 3
    function automatic logic signed [2:0] level(input logic [2:0] code);
        logic [1:0] count;
        count = {1'b0, code[0]} + {1'b0, code[1]} + {1'b0, code[2]};
        return $signed({1'b0, count, 1'b0}) - 4'sd3;
    endfunction

    // ------------------------------------------------------
    // Reset
    // ------------------------------------------------------

    // Asserted asynchronously, released on the second rising edge that sees rst_n high
    logic [1:0] rst_sync;
    logic       rst_int_n;

    always_ff @(posedge clk160 or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_int_n = rst_sync[1];

    // ------------------------------------------------------
    // Capture, both edges of clk160
    // ------------------------------------------------------

    // The falling edge takes x[2j], the code emitted after the 320 MHz edge that
    // coincides with a rising clk160 edge, and the next rising edge takes x[2j+1].
    // x[0] is the first falling-edge capture after reset. code_even is retimed to
    // the rising edge (pair_even) so that no adder sits on a half-cycle path.
    logic signed [2:0] code_even, code_odd, pair_even;

    always_ff @(negedge clk160 or negedge rst_int_n)
        if (!rst_int_n) code_even <= '0;
        else            code_even <= level(d);

    always_ff @(posedge clk160 or negedge rst_int_n)
        if (!rst_int_n) begin
            code_odd  <= '0;
            pair_even <= '0;
        end else begin
            code_odd  <= level(d);
            pair_even <= code_even;
        end

    // ------------------------------------------------------
    // First stage, (1 + z^-1)^3 and decimation by 2
    // ------------------------------------------------------

    // u[j] = x[2j+1] + 3 x[2j] + 3 x[2j-1] + x[2j-2], range +-24
    logic signed [2:0] last_even, last_odd;
    logic signed [5:0] u [0:3];          // u[j] to u[j-3]

    always_ff @(posedge clk160 or negedge rst_int_n)
        if (!rst_int_n) begin
            last_even <= '0;
            last_odd  <= '0;
            u[0]      <= '0;
            u[1]      <= '0;
            u[2]      <= '0;
            u[3]      <= '0;
        end else begin
            last_even <= pair_even;
            last_odd  <= code_odd;
            u[0]      <= 6'(code_odd) + 6'sd3 * 6'(pair_even) + 6'sd3 * 6'(last_odd) + 6'(last_even);
            u[1]      <= u[0];
            u[2]      <= u[1];
            u[3]      <= u[2];
        end

    // ------------------------------------------------------
    // Second stage, (1 + z^-1)^3 at 160 MS/s and decimation by 2
    // ------------------------------------------------------

    // v[j] = u[j] + 3 u[j-1] + 3 u[j-2] + u[j-3] = y[2j+1], range +-192
    logic signed [8:0] sum;

    assign sum = 9'(u[0]) + 9'sd3 * (9'(u[1]) + 9'(u[2])) + 9'(u[3]);

    // ------------------------------------------------------
    // Output, every other rising edge
    // ------------------------------------------------------

    // The first load after reset would give y[-1], which holds no sample, so it is
    // skipped. Words then end on x[4m+3].
    logic phase, primed, load;

    assign load = phase & primed;

    always_ff @(posedge clk160 or negedge rst_int_n)
        if (!rst_int_n) begin
            phase  <= 1'b0;
            primed <= 1'b0;
            valid  <= 1'b0;
            word   <= '0;
        end else begin
            phase <= ~phase;
            if (phase) primed <= 1'b1;
            valid <= load;
            if (load) word <= sum;
        end

endmodule
