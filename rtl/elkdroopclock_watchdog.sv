module elkdroopclock_watchdog (
    input  logic clk_ref,
    input  logic ref_reset_n,
    input  logic clk_div,
    input  logic div_reset_n,
    output logic ref_lost
);

    localparam int QUIET_CYCLES = 16;
    localparam int RETURN_EDGES = 4;

    logic [1:0] ref_divider;
    logic       ref_quarter;
    logic       ref_last;
    logic       ref_edge;
    logic [4:0] quiet;
    logic [2:0] returns;

    // reference divided by 4
    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) ref_divider <= '0;
        else ref_divider <= ref_divider + 1'b1;

    elkdroopclock_sync ref_sync (
        .clk     (clk_div),
        .reset_n (div_reset_n),
        .d       (ref_divider[1]),
        .q       (ref_quarter)
    );

    assign ref_edge = ref_quarter != ref_last;

    // a returning reference must toggle four times before ref_lost clears, which keeps
    // ref_lost up for eight reference cycles, long enough for the clk_ref side to see it
    always_ff @(posedge clk_div or negedge div_reset_n)
        if (!div_reset_n) begin
            ref_last <= 1'b0;
            quiet <= '0;
            returns <= '0;
            ref_lost <= 1'b0;
        end else begin
            ref_last <= ref_quarter;

            if (ref_edge) quiet <= '0;
            else if (quiet != 5'(QUIET_CYCLES)) quiet <= quiet + 1'b1;

            if (!ref_lost) begin
                returns <= '0;
                if (!ref_edge && quiet == 5'(QUIET_CYCLES - 1)) ref_lost <= 1'b1;
            end else if (ref_edge) begin
                if (returns == 3'(RETURN_EDGES - 1)) ref_lost <= 1'b0;
                returns <= returns + 1'b1;
            end else if (quiet == 5'(QUIET_CYCLES - 1)) begin
                returns <= '0;
            end
        end

endmodule
