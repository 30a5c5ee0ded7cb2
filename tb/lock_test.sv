`timescale 1ns / 1ps

module lock_test;

    logic clk_ref = 1'b0;
    logic div4_base = 1'b0;
    logic clk_div_base = 1'b0;
    logic div4, clk_div;
    logic lo = 1'b0, hi = 1'b0;
    logic rst_n = 1'b0, pg = 1'b1, en = 1'b1, we = 1'b0;
    logic [2:0] addr = '0;
    logic [7:0] wdata = '0;

    logic [7:0] rdata;
    logic [5:0] band;
    logic       hold, ring_en, locked, cal_fail, ref_lost;
    logic [1:0] odiv;

    elkdroopclock_ctrl dut (.*);

    // div4 at exactly four times the reference, its edges 0.3 ns clear of the reference's
    always #10 clk_ref = ~clk_ref;

    initial begin
        #0.3;
        forever #2.5 div4_base = ~div4_base;
    end

    // clk_div rises a quarter period after the reference, so the phase pattern reads 0 then 1
    logic [1:0] div4_rises = '0;
    always @(posedge div4_base) begin
        div4_rises <= div4_rises + 1'b1;
        if (div4_rises[0]) clk_div_base <= ~clk_div_base;
    end

    // extra pulses add counts, a swallowed high phase removes one, and flip moves clk_div half a
    // period while div4 runs on
    logic extra = 1'b0, swallow = 1'b0, flip = 1'b0;
    assign div4 = (div4_base & ~swallow) | extra;
    assign clk_div = clk_div_base ^ flip;

    int failures = 0;

    task automatic result(string name, bit ok, string reason);
        if (ok) $display("case lock.%s pass", name);
        else begin
            $display("case lock.%s FAIL: %s", name, reason);
            failures++;
        end
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk_ref);
    endtask

    task automatic window_edge();
        do @(posedge clk_ref); while (!dut.sequencer.window_end);
    endtask

    // the count of the window in progress moved by delta
    task automatic shift_window(int delta);
        @(negedge div4_base);
        if (delta > 0)
            repeat (delta) begin
                #0.4 extra = 1'b1;
                #0.4 extra = 1'b0;
            end
        else begin
            swallow = 1'b1;
            @(negedge div4_base);
            #0.1 swallow = 1'b0;
        end
    endtask

    task automatic shift_next_window(int delta);
        window_edge();
        cycles(12);
        shift_window(delta);
    endtask

    task automatic wait_lock(int limit, output bit ok);
        ok = 1'b0;
        repeat (limit) begin
            @(posedge clk_ref);
            if (locked) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    int drops = 0;
    always @(negedge locked) if (rst_n) drops++;

    initial begin
        bit ok;
        int drops_before;
        int band_before;

        cycles(10);
        rst_n = 1'b1;

        // search with every trial at the target keeps every bit
        wait_lock(1000, ok);
        result("lock_steady", ok && band == 6'd63 && !hold,
               $sformatf("locked %0d, band %0d, hold %0d", locked, band, hold));
        cycles(100);

        drops_before = drops;
        for (int k = 0; k < 6; k++) shift_next_window(k % 2 ? -1 : 1);
        window_edge();
        window_edge();
        result("one_off_alternating", drops == drops_before && locked, $sformatf("%0d lock drops", drops - drops_before));

        drops_before = drops;
        shift_next_window(1);
        shift_next_window(1);
        window_edge();
        ok = locked && drops == drops_before;
        cycles(12);
        shift_window(1);
        window_edge();
        cycles(2);
        result("one_off_same_side", ok && !locked && drops == drops_before + 1,
               ok ? "the third window one count high kept lock" : "two windows one count high dropped lock");

        wait_lock(400, ok);
        result("relock_in_band", ok && band == 6'd63 && !dut.searching, "no relock in band 63 within 400 cycles");
        cycles(100);

        drops_before = drops;
        shift_next_window(2);
        window_edge();
        cycles(2);
        result("two_off", !locked && drops == drops_before + 1, "a window two counts high kept lock");
        wait_lock(400, ok);
        cycles(100);

        drops_before = drops;
        @(negedge clk_ref);
        flip = 1'b1;
        cycles(4);
        result("pattern_change", ok && !locked && drops == drops_before + 1, "a moved phase pattern kept lock");
        wait_lock(400, ok);
        result("relock_after_pattern_change", ok, "no relock after the phase pattern moved");
        cycles(100);

        // a band step rests the lock tests, so a pattern change just after it is ignored
        drops_before = drops;
        band_before = band;
        @(negedge clk_ref);
        lo = 1'b1;
        cycles(20);
        lo = 1'b0;
        cycles(4);
        flip = ~flip;
        cycles(60);
        result("step_rest", band == band_before - 1 && locked && drops == drops_before,
               $sformatf("band %0d from %0d, locked %0d, %0d drops", band, band_before, locked, drops - drops_before));

        // two steps past code 63 end in CALFAIL, restart leaves it, pg low stops the ring at once
        @(negedge clk_ref);
        hi = 1'b1;
        cycles(120);
        hi = 1'b0;
        result("calfail_past_63", cal_fail && band == 6'd63 && hold && odiv == 2'b11 && !locked,
               $sformatf("cal_fail %0d, band %0d", cal_fail, band));
        @(negedge clk_ref);
        addr = 3'd0;
        wdata = 8'h04;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
        cycles(3);
        addr = 3'd2;
        #1;
        result("restart", !cal_fail && rdata[1], $sformatf("STATUS %02h", rdata));
        cycles(30);
        #3 pg = 1'b0;
        #0.1;
        result("pg_low", !ring_en && hold && odiv == 2'b11 && band == 6'd0, "OFF not entered at once");

        $display("lock test: %0d failures", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("lock test: did not reach its end");
        $fatal(1);
    end

endmodule
