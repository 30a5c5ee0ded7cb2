module elkdroopclock_registers (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [2:0] addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       we,
    output logic [7:0] rdata,
    output logic [1:0] odiv_setting,
    output logic [5:0] preset,
    output logic       restart,
    input  logic [5:0] band,
    input  logic       locked,
    input  logic       searching,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic       lo,
    input  logic       hi,
    input  logic [9:0] window_count
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] COUNT_LO = 3'd3;
    localparam logic [2:0] COUNT_HI = 3'd4;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            odiv_setting <= 2'b00;
            preset <= '0;
            restart <= 1'b0;
        end else begin
            restart <= we && addr == CTRL && wdata[2];
            if (we && addr == CTRL && wdata[1:0] != 2'b11) odiv_setting <= wdata[1:0];
            if (we && addr == BAND) preset <= wdata[5:0];
        end

    logic [7:0] count_low, count_high;

    assign count_low = window_count[7:0];
    assign count_high = {6'b0, window_count[9:8]};

    always_comb
        case (addr)
            CTRL:     rdata = {6'b0, odiv_setting};
            BAND:     rdata = {2'b0, band};
            STATUS:   rdata = {2'b0, hi, lo, ref_lost, cal_fail, searching, locked};
            COUNT_LO: rdata = count_low;
            COUNT_HI: rdata = count_high;
            default:  rdata = 8'h00;
        endcase

endmodule
