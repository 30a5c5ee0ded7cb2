module elkdroopclock_ctrl (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       div4,
    input  logic       lo,
    input  logic       hi,
    input  logic       rst_n,
    input  logic       pg,
    input  logic       en,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [5:0] band,
    output logic       hold,
    output logic       ring_en,
    output logic [1:0] odiv,
    output logic       locked,
    output logic       cal_fail,
    output logic       ref_lost
);

    logic       run_n;
    logic       register_reset_n;
    logic       run_reset_n;
    logic       div_reset_n;
    logic       div4_reset_n;
    logic       window_reset_n;
    logic       ring_run;
    logic [9:0] div4_gray;
    logic [9:0] div4_gray_sampled;
    logic [9:0] div4_count;
    logic       div_at_rise, div_at_fall;
    logic       lo_sampled, hi_sampled;
    logic       ref_lost_sampled;
    logic [1:0] odiv_setting;
    logic [5:0] preset;
    logic       restart;
    logic       searching;
    logic [9:0] window_count;

    assign run_n = rst_n & pg & en;

    // resets, asserted at once and released on each domain's own clock
    elkdroopclock_reset_sync register_reset (.clk(clk_ref), .async_reset_n(rst_n), .reset_n(register_reset_n));
    elkdroopclock_reset_sync run_reset (.clk(clk_ref), .async_reset_n(run_n), .reset_n(run_reset_n));
    elkdroopclock_reset_sync div_reset (.clk(clk_div), .async_reset_n(run_n), .reset_n(div_reset_n));
    elkdroopclock_reset_sync div4_reset (.clk(div4), .async_reset_n(run_n), .reset_n(div4_reset_n));

    // the windows restart whenever the reference has been lost, because the clk_ref side
    // stops with the reference and cannot see the gap itself
    elkdroopclock_reset_sync window_reset (
        .clk           (clk_ref),
        .async_reset_n (run_n & ~ref_lost),
        .reset_n       (window_reset_n)
    );

    // div4 count
    elkdroopclock_gray_counter #(.WIDTH(10)) div4_counter (
        .clk     (div4),
        .reset_n (div4_reset_n),
        .gray    (div4_gray)
    );

    elkdroopclock_sync #(.WIDTH(10)) div4_sync (
        .clk     (clk_ref),
        .reset_n (run_reset_n),
        .d       (div4_gray),
        .q       (div4_gray_sampled)
    );

    always_comb
        for (int i = 0; i < 10; i++)
            div4_count[i] = ^(div4_gray_sampled >> i);

    // phase pattern
    elkdroopclock_sync div_rise_sync (.clk(clk_ref), .reset_n(run_reset_n), .d(clk_div), .q(div_at_rise));
    elkdroopclock_sync #(.FALLING(1'b1)) div_fall_sync (.clk(clk_ref), .reset_n(run_reset_n), .d(clk_div), .q(div_at_fall));

    // window comparator and watchdog flags
    elkdroopclock_sync #(.WIDTH(2)) window_sync (
        .clk     (clk_ref),
        .reset_n (run_reset_n),
        .d       ({hi, lo}),
        .q       ({hi_sampled, lo_sampled})
    );

    elkdroopclock_sync ref_lost_sync (.clk(clk_ref), .reset_n(run_reset_n), .d(ref_lost), .q(ref_lost_sampled));

    elkdroopclock_watchdog watchdog (
        .clk_ref     (clk_ref),
        .ref_reset_n (run_reset_n),
        .clk_div     (clk_div),
        .div_reset_n (div_reset_n),
        .ref_lost    (ref_lost)
    );

    elkdroopclock_sequencer sequencer (
        .clk            (clk_ref),
        .reset_n        (run_reset_n),
        .window_reset_n (window_reset_n),
        .restart        (restart),
        .preset         (preset),
        .odiv_setting   (odiv_setting),
        .div4_count     (div4_count),
        .phase_pattern  ({div_at_rise, div_at_fall}),
        .lo             (lo_sampled),
        .hi             (hi_sampled),
        .band           (band),
        .hold           (hold),
        .ring_run       (ring_run),
        .odiv           (odiv),
        .locked         (locked),
        .cal_fail       (cal_fail),
        .searching      (searching),
        .window_count   (window_count)
    );

    elkdroopclock_registers registers (
        .clk          (clk_ref),
        .reset_n      (register_reset_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .odiv_setting (odiv_setting),
        .preset       (preset),
        .restart      (restart),
        .band         (band),
        .locked       (locked),
        .searching    (searching),
        .cal_fail     (cal_fail),
        .ref_lost     (ref_lost_sampled),
        .lo           (lo_sampled),
        .hi           (hi_sampled),
        .window_count (window_count)
    );

    assign ring_en = pg & en & ring_run;

endmodule
