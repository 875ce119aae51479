`timescale 1ns / 1ps

module tb_hall_fe;

    localparam real PERIOD = 15.625;
    localparam real TOLERANCE_NS = 0.001;
    localparam int SEED = 20261;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       range = 1'b0;
    logic [3:0] bias;
    logic [3:0] sense;
    logic [1:0] fb400;
    logic [1:0] fb100;
    logic       shorted;
    logic       chop_out;
    logic       range_s;
    real        field_mt = 0.0;
    real        outp;
    real        outn;

    sequencer dut (.*);

    hall_fe_model model (
        .bias(bias), .sense(sense), .fb400(fb400), .fb100(fb100),
        .shorted(shorted), .chop_out(chop_out), .range_s(range_s),
        .field_mt(field_mt), .outp(outp), .outn(outn)
    );

    always #(PERIOD / 2) clk = !clk;

    int  failures = 0;
    int  checks = 0;
    bit  verbose;

    task automatic fail(string what);
        failures++;
        if (verbose)
            $display("%10.3f ns: %s", $realtime, what);
    endtask

    task automatic expect_true(bit condition, string what);
        checks++;
        if (!condition)
            fail(what);
    endtask

    // phase table: plate terminals pa pb pc pd are 0 to 3 in ring order
    int bias_from [4] = '{0, 1, 2, 3};
    int bias_to [4] = '{2, 3, 0, 1};
    int sense_plus [4] = '{1, 0, 3, 2};
    int sense_minus [4] = '{3, 2, 1, 0};
    int hall_sign [4] = '{1, -1, 1, -1};

    // The Hall voltage is positive at the terminal that follows the bias
    // input in ring order, as in phase 0 of the table.
    function automatic int geometric_hall_sign(int from, int plus);
        return (plus == (from + 1) % 4) ? 1 : -1;
    endfunction

    // bridge of four arms, arm i between terminals i and i+1, arm 0 high by 1 %
    function automatic real bridge_offset(int from, int plus, int minus);
        real arm [4] = '{2020.0, 2000.0, 2000.0, 2000.0};
        real volts [4];
        int to = (from + 2) % 4;
        int next = (from + 1) % 4;
        int previous = (from + 3) % 4;
        real path_next = arm[from] + arm[next];
        real path_previous = arm[previous] + arm[to];
        real total = path_next + path_previous;
        volts[to] = 0.0;
        volts[next] = arm[next] * path_previous / total;
        volts[previous] = arm[to] * path_next / total;
        volts[from] = path_next * path_previous / total;
        return volts[plus] - volts[minus];
    endfunction

    function automatic int one_hot_index(logic [3:0] value);
        for (int i = 0; i < 4; i++)
            if (value == 4'(1 << i))
                return i;
        return -1;
    endfunction

    // Icarus 13 miscounts $countones of a concatenation, so the bits are
    // counted here.
    function automatic int gates_on(logic [3:0] value);
        int count = 0;
        for (int i = 0; i < 4; i++)
            count += (value[i] === 1'b1);
        return count;
    endfunction

    // sequencer state as the bench sees it
    // Bias is parked at a rising edge where it has held phase 0 since the
    // falling edge before last and the count had stopped before that edge.
    // From there the count runs in reset, and the sequencer starts at the
    // rising edge where that count returns to 0 with en high.
    int         clocks = 0;
    int         reset_count = -1;
    realtime    rise_time = 0.0;
    realtime    fall_time = 0.0;
    realtime    fall_before = 0.0;
    realtime    en_time = 0.0;
    realtime    start_time = -1.0;
    realtime    stop_time = 0.0;
    bit         started = 1'b0;
    logic [3:0] bias_at_rise = 4'bxxxx;
    int         starts = 0;
    int         quick_starts = 0;
    int         late_starts = 0;
    int         stops = 0;
    int         waiting_drops = 0;
    bit         first_parked = 1'b0;
    bit         dropped_running = 1'b0;

    always @(posedge clk) begin
        rise_time = $realtime;
        if (started) begin
            clocks++;
        end else if (bias === 4'b0001 && bias_at_rise === 4'b0001 && stop_time < fall_before) begin
            first_parked = reset_count < 0;
            reset_count = (reset_count + 1) % 32;
            if (reset_count == 0 && en) begin
                started = 1'b1;
                start_time = $realtime;
                clocks = 0;
                reset_count = -1;
                starts++;
                if (first_parked)
                    quick_starts++;
                else
                    late_starts++;
            end
        end else begin
            reset_count = -1;
        end
        bias_at_rise = bias;
    end

    always @(negedge clk) begin
        fall_before = fall_time;
        fall_time = $realtime;
    end

    always @(en) begin
        en_time = $realtime;
        dropped_running = !en && started;
        if (!en && started) begin
            stop_time = $realtime;
            stops++;
        end else if (!en && $realtime > 4.0 * PERIOD) begin
            waiting_drops++;
        end
        if (!en)
            started = 1'b0;
    end

    function automatic int slot();
        return clocks % 8;
    endfunction

    function automatic int phase();
        return (clocks % 32) / 8;
    endfunction

    // range history
    realtime range_time = 0.0;
    int      range_changes = 0;
    int      range_s_changes = 0;

    always @(range)
        range_time = $realtime;

    // phase table, sampled a quarter clock after each edge
    int table_samples = 0;
    int reset_samples = 0;
    int parked_samples = 0;

    task automatic check_running(bit high);
        int h = phase();
        int s = slot();
        int bias_phase = (s == 0 && high && clocks != 0) ? (h + 3) % 4 : h;
        logic [1:0] feedback = (s != 0) ? 2'(1 << (h % 2)) : 2'b00;
        logic [3:0] expected_sense = (s != 0) ? 4'(1 << h) : 4'b0000;
        table_samples++;

        expect_true(bias === 4'(1 << bias_phase), $sformatf("bias %b in phase %0d slot %0d", bias, h, s));
        expect_true(sense === expected_sense, $sformatf("sense %b in phase %0d slot %0d", sense, h, s));
        expect_true(shorted === (s == 0), $sformatf("shorted %b in slot %0d", shorted, s));
        expect_true(chop_out === 1'(h % 2), $sformatf("chop_out %b in phase %0d", chop_out, h));
        expect_true(fb400 === (range_s ? 2'b00 : feedback) && fb100 === (range_s ? feedback : 2'b00),
                    $sformatf("fb400 %b fb100 %b with range_s %b in phase %0d slot %0d",
                              fb400, fb100, range_s, h, s));

        // Hall signal demodulated with one sign, plate offset kept at DC
        if (s != 0 && one_hot_index(bias) >= 0 && one_hot_index(sense) >= 0) begin
            int b = one_hot_index(bias);
            int p = one_hot_index(sense);
            int from = bias_from[b];
            int plus = sense_plus[p];
            int minus = sense_minus[p];
            int chop_sign = chop_out ? -1 : 1;
            expect_true(bias_to[b] == (from + 2) % 4 && minus == (plus + 2) % 4
                        && plus != from && plus != bias_to[b],
                        $sformatf("bias %0d and sense %0d share a terminal", b, p));
            expect_true(geometric_hall_sign(from, plus) == hall_sign[p],
                        $sformatf("Hall sign of bias %0d with sense %0d", b, p));
            expect_true(geometric_hall_sign(from, plus) * chop_sign == 1,
                        $sformatf("Hall signal demodulated negative in phase %0d", h));
            expect_true(bridge_offset(from, plus, minus) < 0.0,
                        $sformatf("plate offset changes sign in phase %0d", h));
        end

        // range_s taken at k = 0 from a settled synchroniser
        if (s == 0 && h == 0 && rise_time - range_time > 3.0 * PERIOD)
            expect_true(range_s === range, $sformatf("range_s %b not taken from range %b", range_s, range));
    endtask

    // reset state
    // Until bias is parked the sense gates are open, the shorts closed and
    // the decode holds slot 0 of phase 0 from the first rising edge after en
    // fell. Once it is parked, the crossed sense is closed and the choppers,
    // feedback selects and shorts follow the count. Bias is back in phase 0
    // two clocks after the count stopped.
    task automatic check_reset();
        reset_samples++;
        if ($realtime - stop_time > 2.0 * PERIOD)
            expect_true(bias === 4'b0001, $sformatf("bias %b in reset", bias));
        if (reset_count < 0) begin
            expect_true(sense === 4'b0000 && shorted === 1'b1,
                        $sformatf("sense %b shorted %b before bias is parked", sense, shorted));
            if (rise_time > stop_time)
                expect_true(chop_out === 1'b0 && fb400 === 2'b00 && fb100 === 2'b00,
                            $sformatf("chop_out %b fb400 %b fb100 %b before bias is parked", chop_out, fb400, fb100));
        end else begin
            int h = reset_count / 8;
            logic [1:0] feedback = (reset_count % 8 != 0) ? 2'(1 << (h % 2)) : 2'b00;
            parked_samples++;
            expect_true(sense === 4'b0101 && bias === 4'b0001,
                        $sformatf("sense %b bias %b with bias parked", sense, bias));
            expect_true(chop_out === 1'(h % 2), $sformatf("chop_out %b at reset count %0d", chop_out, reset_count));
            expect_true(shorted === (reset_count % 8 == 0),
                        $sformatf("shorted %b at reset count %0d", shorted, reset_count));
            expect_true(fb400 === (range_s ? 2'b00 : feedback) && fb100 === (range_s ? feedback : 2'b00),
                        $sformatf("fb400 %b fb100 %b with range_s %b at reset count %0d",
                                  fb400, fb100, range_s, reset_count));
        end
    endtask

    task automatic sample(bit high);
        if ($realtime < 4.0 * PERIOD)
            return;
        if (en && started)
            check_running(high);
        else
            check_reset();
    endtask

    always @(posedge clk) #(PERIOD / 4) sample(1'b1);
    always @(negedge clk) #(PERIOD / 4) sample(1'b0);

    // non-overlap of sense and bias
    // While the count runs, bias rotates half a clock after the sense gates
    // open and half a clock before the next one closes. Its return to phase 0
    // in reset must come a whole clock after the sense gates opened and after
    // en fell, and the crossed sense may close only a whole clock after any
    // bias change.
    realtime sense_off_time = 0.0;
    realtime bias_time = 0.0;
    bit      bias_rotated = 1'b0;
    int      bias_changes = 0;
    int      reset_moves = 0;
    int      sense_turn_ons = 0;

    function automatic bit running();
        return en && started && $realtime != en_time;
    endfunction

    // The crossed sense is unknown until bias first parks, four clocks after
    // time zero, so the checks start there.
    task automatic check_bias();
        expect_true(gates_on(bias) == 1, $sformatf("bias %b not one-hot", bias));
        expect_true(sense === 4'b0000, $sformatf("bias changes to %b with sense %b on", bias, sense));
        expect_true(shorted === 1'b1, "bias changes outside the short");
        if (bias_rotated) begin
            bias_changes++;
            expect_true($realtime - sense_off_time >= PERIOD / 2 - TOLERANCE_NS,
                        $sformatf("bias changes %.3f ns after the sense gates turned off",
                                  $realtime - sense_off_time));
        end else begin
            reset_moves++;
            expect_true(bias === 4'b0001, $sformatf("bias moves to %b in reset", bias));
            expect_true($realtime - sense_off_time >= PERIOD - TOLERANCE_NS,
                        $sformatf("bias returns %.3f ns after the sense gates turned off",
                                  $realtime - sense_off_time));
            expect_true($realtime - stop_time >= PERIOD - TOLERANCE_NS,
                        $sformatf("bias returns %.3f ns after en fell", $realtime - stop_time));
        end
    endtask

    always @(bias) begin
        bias_time = $realtime;
        bias_rotated = running();
        if ($realtime > 4.0 * PERIOD)
            check_bias();
    end

    // no sense gate on while bias differs from its value one clock earlier,
    // unless the difference is a rotation of the running count
    logic [3:0] bias_delayed;
    int         delayed_checks = 0;

    always @(bias)
        bias_delayed <= #(PERIOD) bias;

    always @(sense or bias or bias_delayed) begin
        #0;
        if (gates_on(sense) > 0 && !bias_rotated) begin
            delayed_checks++;
            expect_true(bias === bias_delayed,
                        $sformatf("sense %b on while bias %b was %b one clock earlier", sense, bias, bias_delayed));
        end
    end

    // entry to reset: the sense gates of the running count open and the
    // shorts close when en falls, and bias, the choppers and the feedback
    // selects stay as they were until the next clock edge. A fall while the
    // sequencer waits in reset changes nothing.
    int entries = 0;

    always @(negedge en) begin
        logic [3:0] bias_before;
        logic [3:0] sense_before;
        logic       shorted_before;
        logic [4:0] choppers_before;
        bias_before = bias;
        sense_before = sense;
        shorted_before = shorted;
        choppers_before = {chop_out, fb400, fb100};
        #(TOLERANCE_NS);
        if ($realtime > 4.0 * PERIOD) begin
            entries++;
            if (dropped_running)
                expect_true(sense === 4'b0000 && shorted === 1'b1,
                            $sformatf("sense %b shorted %b as en falls", sense, shorted));
            else
                expect_true(sense === sense_before && shorted === shorted_before,
                            $sformatf("sense %b shorted %b move to %b %b as en falls in reset",
                                      sense_before, shorted_before, sense, shorted));
            expect_true(bias === bias_before, $sformatf("bias moves from %b to %b as en falls", bias_before, bias));
            expect_true({chop_out, fb400, fb100} === choppers_before,
                        $sformatf("choppers move from %b to %b as en falls", choppers_before, {chop_out, fb400, fb100}));
        end
    end

    // sense, feedback and short change in one delta, so they are compared
    // once all three have settled
    always @(sense or fb400 or fb100 or shorted) begin
        #0;
        expect_true(gates_on({fb400, fb100}) <= 1, $sformatf("fb400 %b fb100 %b have two gates on", fb400, fb100));
        if (running()) begin
            expect_true(gates_on(sense) <= 1, $sformatf("sense %b has two gates on", sense));
            expect_true(!(shorted && (sense != 4'b0000 || {fb400, fb100} != 4'b0000)),
                        "a gate is on during the short");
        end else if ($realtime > 4.0 * PERIOD) begin
            expect_true((sense === 4'b0000 && shorted === 1'b1)
                        || (sense === 4'b0101 && shorted === ({fb400, fb100} === 4'b0000)),
                        $sformatf("sense %b shorted %b fb400 %b fb100 %b in reset", sense, shorted, fb400, fb100));
        end
    end

    // sense gates open for a clock before any closes, and never within half
    // a clock of a rotation or a whole clock of a return of bias
    logic [3:0] sense_before = 4'bxxxx;
    int         crossed_closes = 0;

    always @(sense) begin
        if (sense === 4'b0000 && sense_before !== 4'b0000) begin
            sense_off_time = $realtime;
        end else if (sense !== 4'b0000 && sense_before === 4'b0000) begin
            sense_turn_ons++;
            expect_true($realtime - sense_off_time >= PERIOD - TOLERANCE_NS,
                        $sformatf("sense off for %.3f ns only", $realtime - sense_off_time));
            expect_true($realtime - bias_time >= (bias_rotated ? PERIOD / 2 : PERIOD) - TOLERANCE_NS,
                        $sformatf("sense %b on %.3f ns after the bias changed", sense, $realtime - bias_time));
            if (sense === 4'b0101) begin
                crossed_closes++;
                expect_true(bias === 4'b0001 && !running(), $sformatf("crossed sense on with bias %b", bias));
            end
        end else if ($realtime > 4.0 * PERIOD) begin
            fail($sformatf("sense moves from %b to %b with no gap", sense_before, sense));
        end
        sense_before = sense;
    end

    // chop_out and range_s move only at a rising edge that starts slot 0 of
    // the count, or of the decode held until bias is parked
    function automatic bit count_at(int period_slots);
        if (running())
            return clocks % period_slots == 0;
        return reset_count <= 0 || reset_count % period_slots == 0;
    endfunction

    int reset_chops = 0;

    always @(chop_out) begin
        #0;
        if ($realtime > 4.0 * PERIOD) begin
            if (!running())
                reset_chops++;
            expect_true($realtime == rise_time && count_at(8) && shorted === 1'b1,
                        "chop_out changes outside the start of slot 0");
        end
    end

    always @(range_s) begin
        #0;
        if ($realtime > 4.0 * PERIOD) begin
            range_s_changes++;
            expect_true($realtime == rise_time && count_at(32) && shorted === 1'b1,
                        $sformatf("range_s changes at clock %0d", running() ? clocks % 32 : reset_count));
        end
    end

    `include "loop_time.svh"

    // Each range change, field change and release from reset is followed by
    // a check 8 loop time constants later, which leaves 0.03 % of the step.
    // The output averaged over one spinning period must then lie within the
    // 2 % gain window plus 40 uV of input offset times the gain.
    localparam real SETTLE_TAUS = 8.0;
    localparam real SENSITIVITY_V_PER_MT = 40.0e-6;
    localparam real GAIN_WINDOW = 0.02;
    localparam real OFFSET_V = 40.0e-6;

    realtime disturbance_time = 0.0;
    bit      settle_pending = 1'b0;
    int      settle_checks = 0;

    always @(range_s or en or field_mt) begin
        disturbance_time = $realtime;
        settle_pending = 1'b1;
    end

    initial forever begin
        @(posedge clk);
        #0.001;
        if (en && started && clocks % 32 == 0 && settle_pending
            && $realtime - disturbance_time >= SETTLE_TAUS * loop_tau_ns(range_s)) begin
            realtime begin_time;
            real     gain;
            real     expected;
            real     tolerance;
            real     sum;
            int      count;
            begin_time = disturbance_time;
            gain = range_s ? 100.0 : 400.0;
            expected = gain * SENSITIVITY_V_PER_MT * field_mt;
            tolerance = GAIN_WINDOW * (expected < 0.0 ? -expected : expected) + gain * OFFSET_V;
            sum = 0.0;
            count = 0;
            repeat (32 * 64) begin
                #(PERIOD / 64);
                sum += outp - outn;
                count++;
            end
            if (disturbance_time == begin_time) begin
                real mean;
                real error;
                mean = sum / count;
                error = mean - expected;
                settle_checks++;
                if (verbose)
                    $display("%10.3f ns: gain %0.0f, output %.5f V against %.5f V", $realtime, gain, mean, expected);
                expect_true(error <= tolerance && error >= -tolerance,
                            $sformatf("output %.4f V, %.4f V expected within %.4f V, %.2f us after the last change",
                                      mean, expected, tolerance, ($realtime - begin_time) / 1000.0));
                settle_pending = 1'b0;
            end
        end
    end

    // stimulus: range at random times, some held long enough to settle, en
    // dropped at random phases, some drops shorter than the return of bias,
    // and one reset long enough for the output to balance
    int seed = SEED;

    function automatic real random_ns(real low, real high);
        return low + (high - low) * real'($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    task automatic toggle_range(int times);
        repeat (times) begin
            if ($unsigned($random(seed)) % 2)
                #(random_ns(5.0, 700.0));
            else
                #(random_ns(9500.0, 11000.0));
            range = !range;
            range_changes++;
        end
    endtask

    task automatic drop_enable(int times);
        repeat (times) begin
            #(random_ns(20.0, 800.0)) en = 1'b0;
            if ($unsigned($random(seed)) % 3 == 0)
                #(random_ns(1.0, 40.0));
            else
                #(random_ns(40.0, 200.0));
            en = 1'b1;
        end
    endtask

    // output in a long reset, averaged over one spinning period, against
    // 1 % of full scale
    localparam real BALANCE_V = 4.0e-3;
    int balance_checks = 0;

    task automatic check_balance();
        real sum = 0.0;
        repeat (32 * 64) begin
            #(PERIOD / 64);
            sum += outp - outn;
        end
        balance_checks++;
        if (verbose)
            $display("%10.3f ns: output %.6f V in reset", $realtime, sum / (32 * 64));
        expect_true(sum / (32 * 64) <= BALANCE_V && sum / (32 * 64) >= -BALANCE_V,
                    $sformatf("output %.4f V in reset, not balanced", sum / (32 * 64)));
    endtask

    initial begin
        verbose = $test$plusargs("verbose");
        read_loop_parameters();
        if (verbose)
            $display("loop time constant %.3f us at gain 400, %.3f us at gain 100",
                     loop_tau_ns(1'b0) / 1000.0, loop_tau_ns(1'b1) / 1000.0);
        field_mt = 12.0;

        #(random_ns(40.0, 80.0)) en = 1'b1;
        toggle_range(12);
        drop_enable(40);

        // long reset, with the field moved and range changed inside it
        // range_s follows at the next start of phase 0, up to a spinning
        // period later.
        #(random_ns(100.0, 300.0)) en = 1'b0;
        #(random_ns(5.0, 60.0)) range = !range;
        field_mt = -12.0;
        #(8.0 * loop_tau_ns(range) + 32.0 * PERIOD);
        check_balance();
        #(random_ns(0.0, PERIOD)) en = 1'b1;
        toggle_range(12);
        #11000.0;

        expect_true(table_samples > 2000 && reset_samples > 10 && parked_samples > 1000 && bias_changes > 50
                    && sense_turn_ons > 50 && crossed_closes > 20 && range_s_changes > 8 && settle_checks > 6
                    && entries > 30 && stops > 30 && waiting_drops > 5 && reset_moves > 15
                    && quick_starts > 3 && late_starts > 3 && reset_chops > 50 && delayed_checks > 30
                    && balance_checks == 1,
                    "too few events checked");
        if (verbose)
            $display({"checks = %0d, table samples = %0d, reset samples = %0d, parked samples = %0d, ",
                      "rotations = %0d, sense turn-ons = %0d, crossed closes = %0d, range_s changes = %0d, ",
                      "settling checks = %0d, entries = %0d, stops = %0d, drops while waiting = %0d, ",
                      "bias returns = %0d, quick starts = %0d, late starts = %0d, chops in reset = %0d, ",
                      "delayed-bias checks = %0d"},
                     checks, table_samples, reset_samples, parked_samples, bias_changes, sense_turn_ons,
                     crossed_closes, range_s_changes, settle_checks, entries, stops, waiting_drops, reset_moves,
                     quick_starts, late_starts, reset_chops, delayed_checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
