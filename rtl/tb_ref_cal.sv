// Calibration logic testbench
`timescale 1ns / 1ps

module tb_ref_cal;

    localparam real        PERIOD        = 500.0;
    localparam logic [4:0] RESET_CODE    = 5'b11111;
    localparam int         WAIT_CYCLES        = 16;
    localparam int         FIRST_TRACK_CYCLES = 18;
    localparam int         TRACK_CYCLES       = 10;
    localparam int         SETTLE_CYCLES      = 10;
    localparam int         SEARCH_CYCLES      = 5 * (TRACK_CYCLES + 1 + SETTLE_CYCLES + 1 + 1)
                                              + FIRST_TRACK_CYCLES - TRACK_CYCLES;
    localparam int         DONE_TIMEOUT  = 4000;
    localparam int         RANDOM_CASES  = 8;

    // analog model: VREF gain from the op-amp input and the input-referred trim step
    localparam real VNOMINAL = 0.6;
    localparam real GAIN     = 13.0;
    localparam real STEP     = 0.23e-3;

    // comparator decides this long after strobe rises, and its output is
    // made unknown shortly after strobe falls, so that a read of cmp outside
    // the strobe cycle shows up as a wrong code or an unknown output
    localparam real DECISION_NS = 100.0;
    localparam real RELEASE_NS  = 20.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ready;
    logic       cmp;
    logic       swap;
    logic       sample;
    logic       track;
    logic       strobe;
    logic [4:0] code;
    logic       half;
    logic       done;

    real offset;
    real comparator_offset;
    real vref;
    real held;
    real tracked;

    int failures = 0;
    int cycle = 0;
    int ready_cycle;
    int release_cycle;
    int trial_cycle;
    int done_cycle;
    int strobe_count;
    int seed = 20261225;

    // default parameters, as the chip and the d_cosim wrapper use them
    ref_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .cmp   (cmp),
        .swap  (swap),
        .sample(sample),
        .track (track),
        .strobe(strobe),
        .code  (code),
        .half  (half),
        .done  (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) cycle <= cycle + 1;

    function automatic real trim(input logic [4:0] value, input logic half_on);
        return $itor(value) + (half_on === 1'b1 ? 0.5 : 0.0) - 15.5;
    endfunction

    function automatic real comparator_steps();
        return comparator_offset / (2.0 * GAIN * STEP);
    endfunction

    // largest code at which the comparator still calls the code low
    function automatic logic [4:0] expected_code(input real case_offset);
        for (int value = 31; value >= 0; value--) begin
            if (case_offset + trim(5'(value), 1'b0) < comparator_steps())
                return 5'(value);
        end
        return 5'd0;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("  FAIL at %0t ns: %s", $time, message);
    endtask

    // VREF of the core in state 0 and state 1
    always @* begin
        if (swap === 1'b1)
            vref = VNOMINAL - GAIN * STEP * (offset + trim(code, half));
        else
            vref = VNOMINAL + GAIN * STEP * (offset + trim(code, half));
    end

    // hold capacitors follow VREF while their switches are closed
    always @* begin
        if (sample === 1'b1)
            held = vref;
    end

    always @* begin
        if (track === 1'b1)
            tracked = vref;
    end

    // StrongARM with its SR latch
    initial cmp = 1'bx;

    always @(posedge strobe) begin
        cmp = 1'bx;
        #(DECISION_NS) cmp = (tracked - held + comparator_offset > 0.0);
    end

    always @(negedge strobe) begin
        #(RELEASE_NS) cmp = 1'bx;
    end

    // reset test: every output known from one clock after rst_n first asserts
    wire  [10:0] outputs = {done, half, code, strobe, track, sample, swap};
    logic [10:0] unknown_mask = '0;
    bit         armed = 1'b0;
    realtime    armed_time;

    always @(negedge rst_n) begin
        if (!armed) begin
            armed      = 1'b1;
            armed_time = $realtime;
        end
    end

    always @(outputs or posedge clk or negedge clk) begin
        if (armed && $realtime >= armed_time + PERIOD) begin
            for (int bit_index = 0; bit_index < 11; bit_index++) begin
                if ($isunknown(outputs[bit_index]) && !unknown_mask[bit_index]) begin
                    unknown_mask[bit_index] = 1'b1;
                    $display("  unknown output bit %0d at %0t ns", bit_index, $time);
                end
            end
        end
    end

    // sequence rules, checked just after every rising edge
    logic       previous_swap;
    logic       previous_sample;
    logic       previous_track;
    logic       previous_strobe;
    logic       previous_done;
    logic [4:0] previous_code;
    int         track_run;
    int         open_run;
    int         settle_run;
    int         isolate_run;
    bit         reset_seen;
    bit         rules_on = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        #1;
        if (rules_on && !$isunknown(outputs) && !$isunknown(previous_code)) begin
            if (rst_n === 1'b0 && !at_wait_values())
                fail("outputs differ from their reset values while rst_n is low");
            if (strobe && !(swap && !sample))
                fail("strobe outside state 1 or with the sample switch closed");
            if (strobe && track)
                fail("track switch closed while strobe is high");
            if (swap && sample)
                fail("sample switch closed in state 1");
            if (!swap && !done && !track)
                fail("track switch open in state 0 before done");
            if (swap && !previous_swap && (previous_sample || open_run != 1))
                fail($sformatf("swap rose %0d clocks after sample opened", open_run));
            if (done && (strobe || swap || sample || track))
                fail("strobe, swap, sample or track active after done");
            if (half !== done)
                fail("half differs from done");
            if (strobe && previous_strobe)
                fail("strobe longer than one clock");
            if (swap && previous_track && !track && settle_run != SETTLE_CYCLES)
                fail($sformatf("track opened after %0d clocks in state 1", settle_run));
            if (swap && !track && !strobe && isolate_run != 0)
                fail("track open in state 1 for more than one clock before the strobe");
            if (strobe && !previous_strobe && (previous_track || isolate_run != 1))
                fail($sformatf("strobe rose %0d clocks after track opened", isolate_run));
            if (previous_sample && !sample && !done && !reset_seen
                && track_run != (code == 5'b10000 ? FIRST_TRACK_CYCLES : TRACK_CYCLES))
                fail($sformatf("sample opened after %0d clocks of tracking at code %b", track_run, code));
            if (previous_done && !done && !reset_seen)
                fail("done fell without a reset");
            if (code != previous_code && !previous_strobe && code != RESET_CODE
                && !(previous_code == RESET_CODE && code == 5'b10000))
                fail($sformatf("code moved from %b to %b outside a decision", previous_code, code));
            if (strobe && !previous_strobe)
                strobe_count++;
            if (previous_code == RESET_CODE && code == 5'b10000)
                trial_cycle = cycle;
            if (done && !previous_done)
                done_cycle = cycle;
        end

        track_run  = (sample && code == previous_code && !reset_seen) ? track_run + 1 : 1;
        open_run   = (!sample && !swap && !done) ? open_run + 1 : 0;
        settle_run  = (swap && track) ? settle_run + 1 : 0;
        isolate_run = (swap && !track && !strobe) ? isolate_run + 1 : 0;

        previous_swap   = swap;
        previous_sample = sample;
        previous_track  = track;
        previous_strobe = strobe;
        previous_done   = done;
        previous_code   = code;
        reset_seen      = 1'b0;
    end

    // outputs must stay at the wait values while ready chatters
    bit chattering = 1'b0;

    always @(posedge clk) begin
        #5;
        if (chattering && !at_wait_values())
            fail("outputs left the wait while ready chattered");
    end

    task automatic wait_for_done(output bit finished);
        finished = 1'b0;
        for (int count = 0; count < DONE_TIMEOUT && !finished; count++) begin
            @(posedge clk);
            #2;
            finished = (done === 1'b1);
        end
    endtask

    task automatic assert_reset(input int clocks);
        @(negedge clk);
        #37 rst_n = 1'b0;
        repeat (clocks) @(posedge clk);
        #113 rst_n = 1'b1;
        release_cycle = cycle;
    endtask

    // true when every output has its value of reset and the wait
    function automatic bit at_wait_values();
        return code === RESET_CODE && sample === 1'b1 && track === 1'b1 && swap === 1'b0
            && strobe === 1'b0 && half === 1'b0 && done === 1'b0;
    endfunction

    // start a calibration from reset and return once it has strobed the given number of times
    task automatic run_until_strobes(input real case_offset, input int strobes);
        offset       = case_offset;
        ready        = 1'b0;
        strobe_count = 0;
        assert_reset(4);
        raise_ready(5);
        for (int count = 0; count < DONE_TIMEOUT && strobe_count < strobes; count++)
            @(posedge clk);
    endtask

    task automatic raise_ready(input int clocks);
        repeat (clocks) @(posedge clk);
        #211 ready = 1'b1;
        ready_cycle = cycle;
    endtask

    // Pulses of ready before it settles high, as a start-up without hysteresis
    // gives them. Some are shorter than a clock, some a few clocks long, and
    // every low gap spans a rising edge, so the synchroniser sees the last rise.
    task automatic chatter_ready();
        chattering = 1'b1;

        // shorter than a clock, between two rising edges
        @(posedge clk);
        #100 ready = 1'b1;
        #250 ready = 1'b0;
        repeat (2) @(posedge clk);

        // shorter than a clock, across one rising edge
        #300 ready = 1'b1;
        #300 ready = 1'b0;
        repeat (3) @(posedge clk);

        // a few clocks long
        #211 ready = 1'b1;
        repeat (4) @(posedge clk);
        #150 ready = 1'b0;
        repeat (2) @(posedge clk);
        #211 ready = 1'b1;
        repeat (2) @(posedge clk);
        #150 ready = 1'b0;

        // low across one rising edge, then high for good
        @(posedge clk);
        #300 ready = 1'b1;
        ready_cycle = cycle;
        chattering  = 1'b0;
    endtask

    // check the final code, the residual after the half step and the wait
    task automatic check_result(input string name, input real case_offset);
        logic [4:0] expected;
        real        residual;
        int         wait_cycles;
        int         start;

        expected    = expected_code(case_offset);
        residual    = case_offset + trim(code, half);
        start       = (ready_cycle > release_cycle) ? ready_cycle : release_cycle;
        wait_cycles = trial_cycle - start;

        if (code !== expected)
            fail($sformatf("%s: code %b, expected %b", name, code, expected));
        if (half !== 1'b1)
            fail($sformatf("%s: half not set at done", name));
        if (case_offset >= -15.5 && case_offset <= 15.5
            && (residual > 0.5 + comparator_steps() + 1e-9 || residual < -0.5 + comparator_steps() - 1e-9))
            fail($sformatf("%s: residual %.3f step after the half step", name, residual));
        if (wait_cycles != WAIT_CYCLES + 2)
            fail($sformatf("%s: first trial %0d clocks after rst_n and ready high, two-flop synchroniser expects %0d",
                           name, wait_cycles, WAIT_CYCLES + 2));
        if (done_cycle - trial_cycle != SEARCH_CYCLES)
            fail($sformatf("%s: search took %0d clocks", name, done_cycle - trial_cycle));

        $display("case %-16s offset %+7.3f step, code %b (expected %b), residual %+.3f step, wait %0d clocks",
                 name, case_offset, code, expected, residual, wait_cycles);
    endtask

    // one calibration from reset with ready rising some clocks after rst_n
    task automatic calibrate(input string name, input real case_offset, input real case_comparator_offset,
                             input int ready_delay);
        bit finished;

        offset            = case_offset;
        comparator_offset = case_comparator_offset;
        ready             = 1'b0;
        strobe_count      = 0;
        assert_reset(4);
        raise_ready(ready_delay);
        wait_for_done(finished);
        if (!finished)
            fail($sformatf("%s: done never rose", name));
        check_result(name, case_offset);
    endtask

    initial begin
        bit   finished;
        real  fraction;
        int   strobes_before;

        $display("tb_ref_cal: reset test from power-up with unknown registers");
        rst_n             = 1'b1;
        ready             = 1'b0;
        offset            = 0.0;
        comparator_offset = 0.4e-3;
        repeat (3) @(posedge clk);
        #1;
        previous_code = code;
        rules_on      = 1'b1;

        $display("tb_ref_cal: offsets around the centre and at the ends of the range");
        calibrate("centre",        0.0,  0.4e-3, 5);
        calibrate("plus_tenth",    0.1,  0.4e-3, 5);
        calibrate("minus_tenth",  -0.1,  0.4e-3, 5);
        calibrate("plus_tenth_n",  0.1, -0.4e-3, 5);
        calibrate("minus_tenth_n", -0.1, -0.4e-3, 5);
        calibrate("low_end",      15.2,  0.4e-3, 5);
        calibrate("below_range",  20.0,  0.4e-3, 5);
        calibrate("high_end",    -15.2,  0.4e-3, 5);
        calibrate("above_range", -20.0,  0.4e-3, 5);

        $display("tb_ref_cal: random offsets, seed %0d", seed);
        for (int index = 0; index < RANDOM_CASES; index++) begin
            real case_offset;
            real case_comparator_offset;
            fraction              = $itor($random(seed) & 32'h7fffffff) / 2147483647.0;
            case_offset           = -17.0 + 34.0 * fraction;
            fraction              = $itor($random(seed) & 32'h7fffffff) / 2147483647.0;
            case_comparator_offset = (-1.0 + 2.0 * fraction) * 1e-3;
            calibrate($sformatf("random_%0d", index), case_offset, case_comparator_offset, 5);
        end

        $display("tb_ref_cal: ready late and ready early");
        calibrate("late_ready", 3.3, 0.4e-3, 200);

        offset = -2.7;
        ready  = 1'b1;
        assert_reset(4);
        ready_cycle = 0;
        wait_for_done(finished);
        if (!finished)
            fail("ready_first: done never rose");
        check_result("ready_first", -2.7);

        $display("tb_ref_cal: rst_n pulse during the search");
        run_until_strobes(5.4, 3);
        repeat (4) @(posedge clk);
        #90 rst_n = 1'b0;
        #10;
        if (!at_wait_values())
            fail("reset_pulse: outputs not at reset values while rst_n is low");
        #120 rst_n = 1'b1;
        release_cycle = cycle;
        wait_for_done(finished);
        if (!finished)
            fail("reset_pulse: done never rose");
        check_result("reset_pulse", 5.4);

        $display("tb_ref_cal: rst_n pulse after done");
        offset = -8.6;
        repeat (3) @(posedge clk);
        #140 rst_n = 1'b0;
        #130 rst_n = 1'b1;
        release_cycle = cycle;
        wait_for_done(finished);
        if (!finished)
            fail("reset_after_done: done never rose");
        check_result("reset_after_done", -8.6);

        $display("tb_ref_cal: ready drops during the search");
        run_until_strobes(-11.3, 2);
        repeat (6) @(posedge clk);
        #170 ready = 1'b0;
        repeat (4) @(posedge clk);
        #5;
        if (!at_wait_values())
            fail("ready_drop: not back in the wait four clocks after ready fell");
        strobes_before = strobe_count;
        raise_ready(12);
        if (strobe_count != strobes_before)
            fail("ready_drop: strobe while ready was low");
        wait_for_done(finished);
        if (!finished)
            fail("ready_drop: done never rose");
        check_result("ready_drop", -11.3);

        $display("tb_ref_cal: ready drops with the track switch open");
        run_until_strobes(7.9, 2);
        @(posedge swap);
        strobes_before = strobe_count;

        // the synchroniser passes the drop on just as the strobe would rise
        repeat (SETTLE_CYCLES - 2) @(posedge clk);
        #170 ready = 1'b0;
        repeat (2) @(posedge clk);
        #5;
        if (track !== 1'b0 || swap !== 1'b1)
            fail("ready_drop_isolate: track not open in state 1 when the restart takes effect");
        @(posedge clk);
        #5;
        if (!at_wait_values())
            fail("ready_drop_isolate: switches not back to tracking at the restart");
        raise_ready(12);
        if (strobe_count != strobes_before)
            fail("ready_drop_isolate: strobe after ready fell");
        wait_for_done(finished);
        if (!finished)
            fail("ready_drop_isolate: done never rose");
        check_result("ready_drop_isolate", 7.9);

        $display("tb_ref_cal: ready drops after done");
        begin
            logic [4:0] final_code;
            final_code = code;
            #170 ready = 1'b0;
            repeat (20) @(posedge clk);
            #5;
            if (done !== 1'b1 || half !== 1'b1 || code !== final_code || sample !== 1'b0 || track !== 1'b0
                || swap !== 1'b0)
                fail("ready_drop_after_done: outputs moved after done");
            else
                $display("case %-16s code %b held with ready low", "ready_after_done", code);
        end

        $display("tb_ref_cal: ready chatters before it settles high");
        offset            = 4.6;
        comparator_offset = 0.4e-3;
        ready             = 1'b0;
        strobe_count      = 0;
        assert_reset(4);
        chatter_ready();
        if (strobe_count != 0)
            fail("chatter: strobe while ready chattered");
        wait_for_done(finished);
        if (!finished)
            fail("chatter: done never rose");
        check_result("chatter", 4.6);

        repeat (3) @(posedge clk);
        $display("tb_ref_cal: %0d cycles simulated", cycle);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $finish;
    end

endmodule
