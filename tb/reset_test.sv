`timescale 1ns / 1ps

module reset_test;

    // clocks are low and defined from time zero, every other input is driven from 1 ns
    logic clk_ref = 1'b0;
    logic div4 = 1'b0;
    logic clk_div = 1'b0;
    logic lo, hi, rst_n, pg, en, we;
    logic [2:0] addr;
    logic [7:0] wdata;

    logic [7:0] rdata;
    logic [5:0] band;
    logic       hold, ring_en, locked, cal_fail, ref_lost;
    logic [1:0] odiv;

    elkdroopclock_ctrl dut (.*);

    // reference and ring clocks
    real ref_half_ns = 10.0;
    real div4_half_ns = 2.53;
    bit  ref_running = 1'b0;
    bit  ring_running = 1'b0;

    always begin
        if (ref_running) #(ref_half_ns) clk_ref = ~clk_ref;
        else #1;
    end

    always begin
        if (ring_running) #(div4_half_ns) div4 = ~div4;
        else #1;
    end

    logic div_toggle = 1'b0;
    always @(posedge div4) begin
        div_toggle <= ~div_toggle;
        if (div_toggle) clk_div <= ~clk_div;
    end

    // unknown outputs
    localparam int OUTPUTS = 8;
    bit [OUTPUTS-1:0] unknown_seen = '0;
    realtime first_unknown[OUTPUTS];
    string names[OUTPUTS] = '{"rdata", "band", "hold", "ring_en", "odiv", "locked", "cal_fail",
                              "ref_lost"};
    bit checking = 1'b0;
    longint checks = 0;

    function automatic bit [OUTPUTS-1:0] unknown_now();
        return {$isunknown(ref_lost), $isunknown(cal_fail), $isunknown(locked),
                $isunknown(odiv), $isunknown(ring_en), $isunknown(hold), $isunknown(band),
                $isunknown(rdata)};
    endfunction

    task automatic check();
        bit [OUTPUTS-1:0] now;
        now = unknown_now();
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if (now[i] && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                first_unknown[i] = $realtime;
            end
    endtask

    always @(posedge clk_ref or negedge clk_ref) begin
        if (rst_n === 1'b0) checking = 1'b1;
        if (checking) check();
    end

    // between reference edges, and while the reference is stopped
    always #0.7 if (checking) check();

    task automatic cycles(int count);
        repeat (count) @(posedge clk_ref);
    endtask

    task automatic stop_reference();
        @(negedge clk_ref);
        ref_running = 1'b0;
    endtask

    task automatic write(logic [2:0] address, logic [7:0] data);
        @(negedge clk_ref);
        addr = address;
        wdata = data;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic sweep_reads(int rounds);
        repeat (rounds)
            for (int a = 0; a < 8; a++) begin
                @(negedge clk_ref);
                addr = 3'(a);
            end
    endtask

    initial begin
        #1;
        rst_n = 1'b0;
        pg = 1'b0;
        en = 1'b0;
        we = 1'b0;
        addr = '0;
        wdata = '0;
        lo = 1'b0;
        hi = 1'b0;

        // in reset: reference running, then stopped, then running again
        #9 ref_running = 1'b1;
        cycles(10);
        pg = 1'b1;
        cycles(5);
        en = 1'b1;
        cycles(5);
        stop_reference();
        #300;
        ref_running = 1'b1;
        sweep_reads(2);
        write(3'd1, 8'd45);
        write(3'd0, 8'd2);

        // release with the ring not yet running
        @(negedge clk_ref);
        rst_n = 1'b1;
        sweep_reads(60);
        write(3'd0, 8'd3);
        write(3'd0, 8'h04);
        sweep_reads(20);

        // ring clocks start, asynchronous to the reference
        ring_running = 1'b1;
        sweep_reads(60);
        lo = 1'b1;
        sweep_reads(10);
        lo = 1'b0;
        hi = 1'b1;
        sweep_reads(10);
        hi = 1'b0;
        write(3'd0, 8'h05);
        sweep_reads(20);

        // reference lost with the ring running, then back
        stop_reference();
        #2000;
        ref_running = 1'b1;
        sweep_reads(20);

        // pg and en fall between edges
        @(posedge clk_ref);
        #3 pg = 1'b0;
        sweep_reads(4);
        pg = 1'b1;
        sweep_reads(20);
        @(posedge clk_ref);
        #7 en = 1'b0;
        ring_running = 1'b0;
        sweep_reads(4);
        en = 1'b1;
        sweep_reads(10);
        ring_running = 1'b1;
        sweep_reads(20);

        // reset again with the reference stopped, then released
        stop_reference();
        rst_n = 1'b0;
        #500;
        ref_running = 1'b1;
        sweep_reads(4);
        @(negedge clk_ref);
        rst_n = 1'b1;
        sweep_reads(20);

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown_seen[i]) $display("reset_test: %s first unknown at %0.1f ns", names[i], first_unknown[i]);
        $display("reset_test: %0d checks", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

    initial begin
        #100000;
        $display("reset_test: did not reach its end");
        $fatal(1);
    end

endmodule
