// Self-checking bench of the control logic around the real-number analog model.
//
// One case a run (+case=NAME). The bench drives APB, follows the sequence through ctrl's own
// signals and the model's vctrl, and counts every failed check; the last line is
// "failures N". Figures the checks need from the block parameters (the ideal DTC gain, the
// temperature steps) come as plusargs from benches/logic.py.

`timescale 1ps / 1fs

module logic_tb;

    localparam logic [7:0] CTRL = 8'h00, FRAC = 8'h04, BAND = 8'h08, ICP = 8'h0c;
    localparam logic [7:0] DTC_GAIN = 8'h10, LMS = 8'h14, STATUS = 8'h18;
    localparam int LOCKED_STATE = 6, SEARCH_STATE = 3;
    localparam int HOP = 6291;                      // 12 MHz at the output, in FRAC units

    // ---- design under test and model
    logic pclk = 1'b0, presetn = 1'b0, rst_n = 1'b0;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic pready, pslverr;
    logic ref_clk, div_clk, late, bias_en, vco_en, pfd_en, mod, fcnt_en, fcnt_clr, locked, lol;
    logic [1:0] pre;
    logic [3:0] band;
    logic [2:0] icp;
    logic [6:0] code;
    logic [9:0] fcnt_q;

    ctrl dut (.*);

    rudnel_analog analog (
        .bias_en, .vco_en, .pfd_en, .pre, .band, .icp, .code, .mod, .fcnt_en, .fcnt_clr,
        .ref_clk, .div_clk, .late, .fcnt_q
    );

    always #10000 pclk = ~pclk;

    // ---- checks
    string case_name;
    int failures = 0;
    real g_ideal = 0.0, temp_small_k = 0.0, temp_big_k = 0.0, temp_start;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.2f us: %s", case_name, $realtime / 1e6, what);
        end else begin
            $display("ok   %s at %0.2f us: %s", case_name, $realtime / 1e6, what);
        end
    endtask

    task automatic wait_us(input real us);
        #(us * 1e6);
    endtask

    // ---- APB
    task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read_data, output logic error);
        // driven on the falling edge, taken by the registers on the rising one
        @(negedge pclk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(negedge pclk);
        penable = 1'b1;
        #1000;
        read_data = prdata;
        error     = pslverr;
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] unused;
        logic error;
        apb(1'b1, address, data, unused, error);
        check(!error, $sformatf("write 0x%0h to 0x%02h accepted", data, address));
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, '0, data, error);
    endtask

    // ---- monitors, on the reference
    bit   watch_vctrl = 1'b0, watch_locked = 1'b0;
    int   vctrl_outside = 0, lock_drops = 0, lol_rises = 0, range_sets = 0, searches = 0, lock_rises = 0;
    real  vctrl_min = 9.0, vctrl_max = -9.0;
    logic lol_last = 1'b0, range_last = 1'b0, locked_last = 1'b0;
    int   state_last = 0;

    // vctrl carries the pump's kick each cycle: judge its mean over 64 cycles
    real vctrl_mean = 0.0, vctrl_sum = 0.0, vctrl_top = 0.0;
    int  vctrl_samples = 0;

    always @(negedge ref_clk) begin
        vctrl_sum += analog.vctrl;
        vctrl_samples++;
        if (vctrl_samples == 64) begin
            vctrl_mean    = vctrl_sum / 64.0;
            vctrl_sum     = 0.0;
            vctrl_samples = 0;
            if (vctrl_mean > vctrl_top) vctrl_top = vctrl_mean;
            if (watch_vctrl && locked) begin
                if (vctrl_mean < vctrl_min) vctrl_min = vctrl_mean;
                if (vctrl_mean > vctrl_max) vctrl_max = vctrl_mean;
                if (vctrl_mean < 0.35 || vctrl_mean > 0.85) vctrl_outside++;
            end
        end
    end

    always @(posedge ref_clk) begin
        if (watch_locked && !locked) lock_drops++;
        if (lol && !lol_last) lol_rises++;
        if (locked && !locked_last) lock_rises++;
        locked_last = locked;
        if (dut.dtc_range && !range_last) range_sets++;
        if (int'(dut.seq_state) == SEARCH_STATE && state_last != SEARCH_STATE) searches++;
        lol_last   = lol;
        range_last = dut.dtc_range;
        state_last = int'(dut.seq_state);
    end

    task automatic reset_monitors();
        vctrl_outside = 0;
        lock_drops    = 0;
        lol_rises     = 0;
        range_sets    = 0;
        searches      = 0;
        lock_rises    = 0;
        vctrl_min     = 9.0;
        vctrl_max     = -9.0;
        vctrl_top     = 0.0;
    endtask

    // ---- helpers
    function automatic int frac_of(input real f_out_hz);
        return int'((f_out_hz / 125e6 - 14.0) * 65536.0);
    endfunction

    function automatic real target_counts(input int frac_word);
        return 64.0 * (14.0 + real'(frac_word) / 65536.0);
    endfunction

    // waits for locked; the time from the call in us, or -1
    task automatic wait_lock(input real limit_us, output real took_us);
        real start;
        start   = $realtime;
        took_us = -1.0;
        while ($realtime - start < limit_us * 1e6) begin
            #100000;
            if (locked) begin
                took_us = ($realtime - start) / 1e6;
                break;
            end
        end
    endtask

    task automatic start(input int frac_word);
        write(CTRL, 32'h0);
        wait_us(0.5);
        write(FRAC, 32'(frac_word));
        write(CTRL, 32'h3);
    endtask

    // a cold start: lock in time, near the middle of the pump range, nearest band kept
    task automatic cold(input int frac_word, input string label, input real vctrl_low, input real vctrl_high);
        real took, offset, c_band, step;
        start(frac_word);
        wait_lock(30.0, took);
        check(took > 0, $sformatf("%s: F=%0d locked after %0.2f us", label, frac_word, took));
        if (took < 0) return;
        wait_us(1.0);
        c_band = real'(dut.c_band);
        step   = real'(dut.step);
        offset = target_counts(frac_word) - c_band;
        check(vctrl_mean >= vctrl_low && vctrl_mean <= vctrl_high,
              $sformatf("%s: vctrl %0.3f V in %0.2f..%0.2f V (band %0d)", label, vctrl_mean, vctrl_low,
                        vctrl_high, band));
        check(offset <= step / 2.0 + 1.5 && offset >= -step / 2.0 - 1.5,
              $sformatf("%s: target %0.2f counts, c_band %0.0f, step %0.0f", label,
                        target_counts(frac_word), c_band, step));
        check(!dut.lock_fail, $sformatf("%s: no LOCK_FAIL", label));
    endtask

    // LMS from a preset: gain within tolerance of the ideal, no DTC_RANGE
    task automatic lms_case(input real preset_ratio, input real tolerance);
        real took, gain_mean;
        int samples;
        write(DTC_GAIN, 32'(int'(g_ideal * preset_ratio * 256.0)));
        start(26214);
        wait_lock(30.0, took);
        check(took > 0, $sformatf("locked after %0.2f us with the gain preset at %0.0f %%", took,
                                  preset_ratio * 100.0));
        wait_us(20.0);
        gain_mean = 0.0;
        samples   = 0;
        repeat (50) begin
            #100000;
            gain_mean += real'(dut.gain) / 256.0;
            samples++;
        end
        gain_mean /= samples;
        check(gain_mean > g_ideal - tolerance && gain_mean < g_ideal + tolerance,
              $sformatf("gain %0.2f codes against the ideal %0.2f (+-%0.1f)", gain_mean, g_ideal, tolerance));
        check(!dut.dtc_range && range_sets == 0, "no DTC_RANGE");
        check(locked && lol_rises == 0, "still locked, no loss of lock");
    endtask

    // ---- switching activity of the logic for flow/power.py: +dump=FILE dumps the dut from
    // +dump_after_us (10 by default) after the first lock to the end of the case
    initial begin
        string dump_file;
        real dump_after_us = 10.0;
        if ($value$plusargs("dump=%s", dump_file)) begin
            void'($value$plusargs("dump_after_us=%f", dump_after_us));
            wait (locked);
            #(dump_after_us * 1e6);
            $dumpfile(dump_file);
            $dumpvars(0, dut);
        end
    end

    // ---- cases
    initial begin
        real took;
        logic [31:0] value;
        logic error;

        if (!$value$plusargs("case=%s", case_name)) begin
            $display("no +case=NAME");
            $fatal(1);
        end
        void'($value$plusargs("g_ideal=%f", g_ideal));
        void'($value$plusargs("temp_small_k=%f", temp_small_k));
        void'($value$plusargs("temp_big_k=%f", temp_big_k));

        #100;
        rst_n   = 1'b0;
        presetn = 1'b0;
        #200000;
        rst_n   = 1'b1;
        presetn = 1'b1;
        #200000;

        case (case_name)
            "cold_low":  cold(2621, "lowest target", 0.44, 0.76);
            "cold_mid":  cold(26214, "middle target", 0.44, 0.76);
            "cold_high": cold(49807, "highest target", 0.44, 0.76);

            // DR-1: the band search alone over the targets of +sweep=PATH (the 3.66 GHz case
            // first), each line "F mask" with a bit set for every band that is nearest at the
            // preset within the counter's resolution
            "search_sweep": begin
                string path;
                int file, word, mask, count;
                if (!$value$plusargs("sweep=%s", path)) $fatal(1, "search_sweep needs +sweep=PATH");
                file = $fopen(path, "r");
                if (file == 0) $fatal(1, "cannot open %s", path);
                count = 0;
                while ($fscanf(file, "%d %d", word, mask) == 2) begin
                    write(CTRL, 32'h0);
                    write(FRAC, 32'(word));
                    write(CTRL, 32'h3);
                    while (int'(dut.seq_state) != 4 && int'(dut.seq_state) != 5) #100000;
                    check(mask[band], $sformatf("F=%0d: band %0d kept (nearest bands 0x%04h), c_band %0d, target %0.2f",
                                                word, band, mask, dut.c_band, target_counts(word)));
                    count++;
                end
                $fclose(file);
                check(count == 65, $sformatf("%0d targets searched", count));
            end

            // DR-2: a band set by hand whose whole tuning range lies at least 1 % below the
            // target (+wrong_band, from the block parameters), so vctrl rails: never locked,
            // three timeouts, LOCK_FAIL
            "band_off": begin
                int wrong;
                if (!$value$plusargs("wrong_band=%d", wrong)) $fatal(1, "band_off needs +wrong_band=B");
                write(FRAC, 32'd26214);
                write(BAND, 32'(wrong));
                reset_monitors();
                write(CTRL, 32'h7);
                wait_us(80.0);
                check(lock_rises == 0, $sformatf("never locked on band %0d", band));
                check(dut.lock_fail, $sformatf("LOCK_FAIL after three timeouts (fails %0d, state %0d)",
                                               dut.fails, dut.seq_state));
                read(STATUS, value);
                check(value[3] && !value[0], $sformatf("STATUS 0x%0h shows LOCK_FAIL", value));
                check(vctrl_top > 0.9, $sformatf("vctrl railed (highest 64-cycle mean %0.3f V)", vctrl_top));
            end

            // DR-3, DR-10: LMS from 30 % high and low, with BBPD offset and pump mismatch (params)
            "lms_high":        lms_case(1.3, 1.0);
            "lms_low":         lms_case(0.7, 1.0);
            "lms_offset_plus": lms_case(1.3, 3.0);
            "lms_offset_minus": lms_case(0.7, 3.0);
            "lms_mismatch_plus": lms_case(1.3, 3.0);
            "lms_mismatch_minus": lms_case(0.7, 3.0);

            // a DTC shorter than a period (params): DTC_RANGE
            "dtc_range": begin
                start(26214);
                wait_lock(30.0, took);
                check(took > 0, $sformatf("locked after %0.2f us", took));
                wait_us(30.0);
                check(dut.dtc_range, $sformatf("DTC_RANGE set (gain %0.2f codes)", real'(dut.gain) / 256.0));
                read(STATUS, value);
                check(value[2], $sformatf("STATUS 0x%0h shows DTC_RANGE", value));

                // a new start clears it before the loop locks again
                write(CTRL, 32'h0);
                wait_us(0.5);
                read(STATUS, value);
                check(!value[2], $sformatf("STATUS 0x%0h clear with CTRL.EN low", value));
                write(CTRL, 32'h3);
                while (int'(dut.seq_state) != 5) #100000;
                check(!dut.dtc_range, "DTC_RANGE cleared by the new start");
            end

            // R2-1: hops of 12 MHz and 1.4 %, relock at each new target with vctrl inside the pump range
            "frac_hop": begin
                int words[5];
                words[0] = 26214 + HOP;
                words[1] = 26214;
                words[2] = 26214 - HOP;
                words[3] = frac_of(1.8e9 * 1.014);
                words[4] = 26214;
                cold(26214, "start", 0.44, 0.76);
                foreach (words[i]) begin
                    watch_vctrl = 1'b1;
                    reset_monitors();
                    write(FRAC, 32'(words[i]));
                    wait_us(2.0);
                    wait_lock(40.0, took);
                    check(took >= 0, $sformatf("hop to F=%0d: locked after %0.2f us (%0d searches)", words[i],
                                               took + 2.0, searches));
                    wait_us(5.0);
                    check(vctrl_outside == 0, $sformatf("hop to F=%0d: vctrl %0.3f..%0.3f V while locked",
                                                        words[i], vctrl_min, vctrl_max));
                end
            end

            // RL-3: 1.9 kHz steps, then strides to the window's edge and back, both ways, hitless
            "frac_step": begin
                int word, edge_up, edge_down, base;
                real window;
                cold(26214, "start", 0.44, 0.76);
                wait_us(2.0);
                base   = 26214;
                window = 0.65 * real'(dut.step);
                // FRAC of the window's edges, a thirty-second of a count inside
                edge_up   = int'(((real'(dut.c_band) + window) * 64.0 - 57344.0) * 16.0) - 32;
                edge_down = int'(((real'(dut.c_band) - window) * 64.0 - 57344.0) * 16.0) + 32;
                $display("frac_step: c_band %0d, step %0d, edges F=%0d..%0d", dut.c_band, dut.step, edge_down, edge_up);
                watch_vctrl  = 1'b1;
                watch_locked = 1'b1;
                reset_monitors();
                word = base;
                repeat (8) begin
                    word++;
                    write(FRAC, 32'(word));
                    wait_us(0.5);
                end
                while (word != edge_up) begin
                    word = (edge_up - word > 512) ? word + 512 : (word - edge_up > 512) ? word - 512 : edge_up;
                    write(FRAC, 32'(word));
                    wait_us(1.0);
                end
                wait_us(5.0);
                while (word != edge_down) begin
                    word = (word - edge_down > 512) ? word - 512 : edge_down;
                    write(FRAC, 32'(word));
                    wait_us(1.0);
                end
                wait_us(5.0);
                while (word != base) begin
                    word = (base - word > 512) ? word + 512 : base;
                    write(FRAC, 32'(word));
                    wait_us(1.0);
                end
                wait_us(5.0);
                check(lock_drops == 0 && lol_rises == 0 && searches == 0,
                      $sformatf("hitless: %0d lock drops, %0d losses, %0d searches", lock_drops, lol_rises, searches));
                check(vctrl_outside == 0, $sformatf("vctrl %0.3f..%0.3f V while locked", vctrl_min, vctrl_max));
                watch_locked = 1'b0;
            end

            // a FRAC write in the middle of the band search
            "frac_in_search": begin
                start(26214);
                while (int'(dut.seq_state) != SEARCH_STATE) #10000;
                wait_us(1.5);
                write(FRAC, 32'(26214 + HOP));
                wait_lock(30.0, took);
                check(took > 0, $sformatf("locked %0.2f us after the write", took));
                wait_us(1.0);
                check(vctrl_mean >= 0.40 && vctrl_mean <= 0.80,
                      $sformatf("vctrl %0.3f V at the new target (band %0d)", vctrl_mean, band));
                check(real'(dut.c_band) - target_counts(26214 + HOP) < real'(dut.step) / 2.0 + 1.5 &&
                      target_counts(26214 + HOP) - real'(dut.c_band) < real'(dut.step) / 2.0 + 1.5,
                      $sformatf("c_band %0d for the new target %0.2f", dut.c_band, target_counts(26214 + HOP)));
            end

            // temperature ramps while locked: one the pump range holds, one it does not
            "temp_hold": begin
                cold(26214, "start", 0.44, 0.76);
                watch_vctrl  = 1'b1;
                watch_locked = 1'b1;
                reset_monitors();
                temp_start = analog.temp;
                for (int i = 1; i <= 200; i++) begin
                    analog.temp = temp_start + temp_small_k * i / 200.0;
                    #100000;
                end
                wait_us(5.0);
                check(lock_drops == 0 && lol_rises == 0, $sformatf("held lock over %0.1f K", temp_small_k));
                check(vctrl_outside == 0, $sformatf("vctrl %0.3f..%0.3f V", vctrl_min, vctrl_max));
                watch_locked = 1'b0;
            end

            "temp_lose": begin
                int first_band;
                cold(26214, "start", 0.44, 0.76);
                first_band = int'(band);
                reset_monitors();
                temp_start = analog.temp;
                for (int i = 1; i <= 200; i++) begin
                    analog.temp = temp_start + temp_big_k * i / 200.0;
                    #100000;
                end
                wait_lock(30.0, took);
                check(lol_rises > 0, $sformatf("loss of lock over %0.1f K", temp_big_k));
                check(took >= 0 && int'(band) != first_band,
                      $sformatf("locked again on band %0d (was %0d)", band, first_band));
                wait_us(1.0);
                check(vctrl_mean >= 0.40 && vctrl_mean <= 0.80, $sformatf("vctrl %0.3f V", vctrl_mean));
            end

            // refused writes change nothing
            "apb": begin
                logic [31:0] kept [7];
                struct {logic [7:0] address; logic [31:0] data;} bad [12];
                bad = '{'{FRAC, 32'd2620}, '{FRAC, 32'd49808}, '{FRAC, 32'h10000 | 32'd26214},
                        '{BAND, 32'd16}, '{ICP, 32'd8}, '{DTC_GAIN, 32'd32768}, '{LMS, 32'd16},
                        '{CTRL, 32'd8}, '{STATUS, 32'd0}, '{8'h1c, 32'd0}, '{8'h40, 32'd0}, '{8'h02, 32'd1}};
                write(FRAC, 32'd12345);
                write(ICP, 32'd6);
                for (int r = 0; r < 7; r++) read(8'(4 * r), kept[r]);
                check(kept[1] == 32'd12345 && kept[3] == 32'd6, "legal writes read back");
                foreach (bad[i]) begin
                    apb(1'b1, bad[i].address, bad[i].data, value, error);
                    check(error, $sformatf("write 0x%0h to 0x%02h refused", bad[i].data, bad[i].address));
                end
                apb(1'b0, 8'h1c, '0, value, error);
                check(error, "read of 0x1c refused");
                wait_us(1.0);
                for (int r = 0; r < 6; r++) begin
                    read(8'(4 * r), value);
                    check(value == kept[r], $sformatf("register 0x%02h unchanged (0x%0h)", 4 * r, value));
                end
                check(int'(icp) == 6 && dut.frac_ref == 16'd12345, "control words reached the ref domain");
            end

            // a forced cycle slip while locked: loss of lock, fresh lock
            "slip": begin
                cold(26214, "start", 0.44, 0.76);
                reset_monitors();
                // stretch the division running now by 14 ck2 periods: one div edge is lost
                @(posedge div_clk);
                #3000;
                analog.divider.length = analog.divider.length + 14;
                wait_us(1.0);
                check(lol_rises == 1 && !locked, "slip seen as loss of lock");
                read(STATUS, value);
                check(value[1], $sformatf("STATUS 0x%0h shows LOL", value));
                wait_lock(30.0, took);
                check(took > 0, $sformatf("locked again after %0.2f us", took + 1.0));
            end

            default: begin
                $display("unknown case %s", case_name);
                $fatal(1);
            end
        endcase

        $display("failures %0d", failures);
        $finish;
    end

endmodule
