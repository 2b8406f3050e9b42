// ==============================================================================
// tb_aveloq_trim.sv   Self-checking testbench for the trim logic
// ==============================================================================

`timescale 1ns/1ps

module tb_aveloq_trim;

    localparam real REF_HALF_NS = 500.0;
    localparam real TARGET_MHZ  = 403.5;
    localparam int  NO_STALL    = 32;

    logic       REF;
    logic       RST_N;
    logic       VCO;
    logic       START;
    logic       LOAD;
    logic [4:0] CODE_IN;
    wire        EN_VCO;
    wire  [4:0] TRIM;
    wire        DONE;
    wire        ERROR;
    wire        RANGE;
    wire  [4:0] CODE;
    wire  [7:0] COUNT;

    aveloq_trim dut (
        .REF     (REF),
        .RST_N   (RST_N),
        .VCO     (VCO),
        .START   (START),
        .LOAD    (LOAD),
        .CODE_IN (CODE_IN),
        .EN_VCO  (EN_VCO),
        .TRIM    (TRIM),
        .DONE    (DONE),
        .ERROR   (ERROR),
        .RANGE   (RANGE),
        .CODE    (CODE),
        .COUNT   (COUNT)
    );

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL  %0.3f us  %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // ==========================================================================
    // Reference and VCO model
    // ==========================================================================

    initial begin
        REF = 1'b0;
        forever #(REF_HALF_NS) REF = ~REF;
    end

    // f = base + slope * (code - origin), silent from stall_from to stall_to
    real vco_base_mhz   = 300.0;
    real vco_slope_mhz  = 200.0 / 31.0;
    real vco_origin     = 0.0;
    int  stall_from     = NO_STALL;
    int  stall_to       = NO_STALL;
    real start_delay_ns = 0.0;

    function automatic real line_mhz(input int code);
        return vco_base_mhz + vco_slope_mhz * (code - vco_origin);
    endfunction

    // Edges are placed on an exact time line, so the 1 ps rounding of each
    // delay does not pile up into a frequency error.
    initial begin : vco_model
        real next_edge;
        VCO = 1'b0;
        forever begin
            wait (EN_VCO === 1'b1 && !(int'(TRIM) >= stall_from &&
                                       int'(TRIM) <= stall_to));
            #(start_delay_ns);
            next_edge = $realtime;
            while (EN_VCO === 1'b1 && !(int'(TRIM) >= stall_from &&
                                        int'(TRIM) <= stall_to)) begin
                next_edge = next_edge + 500.0 / line_mhz(int'(TRIM));
                #(next_edge - $realtime);
                VCO = ~VCO;
            end
            VCO = 1'b0;
        end
    end

    task automatic set_line(input real base, input real slope, input real origin,
                            input int first_stalled, input int last_stalled);
        vco_base_mhz  = base;
        vco_slope_mhz = slope;
        vco_origin    = origin;
        stall_from    = first_stalled;
        stall_to      = last_stalled;
    endtask

    function automatic int nearest_code();
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(line_mhz(code) - TARGET_MHZ) <
                magnitude(line_mhz(best) - TARGET_MHZ))
                best = code;
        return best;
    endfunction

    function automatic real expected_count(input int code);
        real value;
        value = line_mhz(code) / 2.0;
        return (value > 255.0) ? 255.0 : value;
    endfunction

    // 2 % of 807 is 16.14, and 4 x COUNT - 807 is always odd
    function automatic bit out_of_range(input real count);
        return magnitude(4.0 * count - 807.0) > 16.14;
    endfunction

    // ==========================================================================
    // Unknown-output monitor
    // ==========================================================================

    bit monitor_on     = 1'b0;
    int unknown_events = 0;

    // The outputs are gathered into one vector first, because this Icarus
    // build misreads $isunknown on a concatenation.
    function automatic bit outputs_unknown();
        logic [26:0] outputs;
        outputs = {EN_VCO, TRIM, DONE, ERROR, RANGE, CODE, COUNT};
        return $isunknown(outputs);
    endfunction

    always @(REF or DONE or TRIM or COUNT)
        if (monitor_on && outputs_unknown())
            unknown_events++;

    // ==========================================================================
    // Stimulus tasks
    // ==========================================================================

    // The logic leaves reset on the second rising edge of REF after RST_N rises.
    task automatic apply_reset();
        @(posedge REF);
        #200;
        RST_N = 1'b0;
        #1000;
        RST_N = 1'b1;
        repeat (2) @(posedge REF);
    endtask

    // The request is raised 20 ns before a falling edge of REF, which samples
    // it, and held for two periods.
    task automatic pulse(input bit is_load, input logic [4:0] code,
                         output real sample_ns);
        @(posedge REF);
        #480;
        CODE_IN = code;
        if (is_load) LOAD = 1'b1;
        else         START = 1'b1;
        sample_ns = $realtime + 20.0;
        #2000;
        LOAD  = 1'b0;
        START = 1'b0;
    endtask

    // DONE may still be high from the last run until the first falling edge
    // after the request, so it is seen low before its rise is timed.
    task automatic wait_done(input real sample_ns, output real elapsed_us,
                             output bit finished);
        bit low_seen;
        low_seen = 1'b0;
        finished = 1'b0;
        elapsed_us = 0.0;
        for (int edge_count = 0; edge_count < 40 && !finished; edge_count++) begin
            @(negedge REF);
            #1;
            if (DONE === 1'b0) low_seen = 1'b1;
            else if (low_seen && DONE === 1'b1) begin
                finished   = 1'b1;
                elapsed_us = ($realtime - 1.0 - sample_ns) / 1000.0;
            end
        end
    endtask

    task automatic search(input string name, input real limit_us,
                          output real elapsed_us);
        real sample_ns;
        bit  finished;
        int  expected;
        bit  flagged;
        pulse(1'b0, 5'd0, sample_ns);
        wait_done(sample_ns, elapsed_us, finished);
        expected = nearest_code();
        flagged  = out_of_range(expected_count(expected));
        check(finished, {name, ": DONE rises"});
        check(ERROR === 1'b0, {name, ": ERROR low"});
        check(RANGE === flagged,
              $sformatf("%s: RANGE %b for %0.1f MHz", name, RANGE,
                        line_mhz(expected)));
        check(CODE === expected[4:0],
              $sformatf("%s: CODE %0d, nearest %0d", name, CODE, expected));
        check(TRIM === CODE, $sformatf("%s: TRIM %0d holds CODE", name, TRIM));
        check(magnitude(real'(COUNT) - expected_count(expected)) < 1.0,
              $sformatf("%s: COUNT %0d for %0.2f", name, COUNT,
                        expected_count(expected)));
        check(EN_VCO === 1'b1, {name, ": EN_VCO stays high"});
        check(elapsed_us <= limit_us,
              $sformatf("%s: %0.2f us to DONE, limit %0.1f", name, elapsed_us,
                        limit_us));
        if (RANGE === 1'b1)
            $display("%-24s code %2d  count %3d  %5.2f us  range", name, CODE,
                     COUNT, elapsed_us);
        else
            $display("%-24s code %2d  count %3d  %5.2f us", name, CODE, COUNT,
                     elapsed_us);
    endtask

    task automatic expect_stall(input string name, input logic [4:0] stalled_code,
                                input real limit_us, input bit dead);
        real sample_ns, elapsed_us;
        bit  finished;
        pulse(1'b0, 5'd0, sample_ns);
        wait_done(sample_ns, elapsed_us, finished);
        check(finished, {name, ": DONE rises"});
        check(ERROR === 1'b1, {name, ": ERROR high"});
        check(RANGE === 1'b0, {name, ": RANGE low"});
        check(CODE === stalled_code,
              $sformatf("%s: CODE %0d, stalled at %0d", name, CODE, stalled_code));
        check(TRIM === stalled_code, $sformatf("%s: TRIM %0d", name, TRIM));
        check(COUNT < 8'd64, $sformatf("%s: COUNT %0d below 64", name, COUNT));
        if (dead) check(COUNT === 8'd0, $sformatf("%s: COUNT %0d", name, COUNT));
        check(elapsed_us <= limit_us,
              $sformatf("%s: %0.2f us to DONE, limit %0.1f", name, elapsed_us,
                        limit_us));
        $display("%-24s code %2d  count %3d  %5.2f us  error", name, CODE, COUNT,
                 elapsed_us);
    endtask

    task automatic load(input logic [4:0] code, output real elapsed_us,
                        output bit finished);
        real sample_ns;
        pulse(1'b1, code, sample_ns);
        wait_done(sample_ns, elapsed_us, finished);
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================

    real elapsed_us, reference_us, sum;
    bit  finished;
    real sample_ns;

    initial begin
        RST_N   = 1'b0;
        START   = 1'b0;
        LOAD    = 1'b0;
        CODE_IN = 5'd0;

        // Reset values
        #1;
        check(!outputs_unknown(), "reset: outputs known");
        check(TRIM === 5'd16 && CODE === 5'd16, "reset: TRIM and CODE are 16");
        check(EN_VCO === 1'b0 && DONE === 1'b0 && ERROR === 1'b0 &&
              RANGE === 1'b0, "reset: EN_VCO, DONE, ERROR and RANGE low");
        check(COUNT === 8'd0, "reset: COUNT is 0");
        #1200;
        RST_N      = 1'b1;
        monitor_on = 1'b1;
        repeat (3) @(posedge REF);
        check(EN_VCO === 1'b0 && DONE === 1'b0, "reset: idle until START");

        // Search answers
        search("line 300-500 MHz", 13.0, reference_us);

        set_line(395.0, 9.4, 11.0, NO_STALL, NO_STALL);
        search("upper neighbour wins", 13.0, elapsed_us);

        set_line(401.0, 8.0, 21.0, NO_STALL, NO_STALL);
        search("result kept", 13.0, elapsed_us);

        set_line(300.0, 3.0, 0.0, NO_STALL, NO_STALL);
        search("answer 31", 13.0, elapsed_us);

        set_line(404.4, 9.4, 0.0, NO_STALL, NO_STALL);
        search("answer 0", 15.0, elapsed_us);

        set_line(395.0, 9.4, 0.0, NO_STALL, NO_STALL);
        search("answer 1", 15.0, elapsed_us);

        set_line(520.0, 1.0, 0.0, NO_STALL, NO_STALL);
        search("saturated counts", 15.0, elapsed_us);

        // Range ends and 2 % limits
        set_line(430.0, 6.0, 0.0, NO_STALL, NO_STALL);
        search("code 0 too fast", 15.0, elapsed_us);

        set_line(200.0, 5.0, 0.0, NO_STALL, NO_STALL);
        search("code 31 too slow", 13.0, elapsed_us);

        set_line(366.0, 1.0, 0.0, NO_STALL, NO_STALL);
        search("397.0 MHz at code 31", 13.0, elapsed_us);

        set_line(363.0, 1.0, 0.0, NO_STALL, NO_STALL);
        search("394.0 MHz at code 31", 13.0, elapsed_us);

        set_line(409.5, 1.0, 0.0, NO_STALL, NO_STALL);
        search("409.5 MHz at code 0", 15.0, elapsed_us);

        set_line(412.5, 1.0, 0.0, NO_STALL, NO_STALL);
        search("412.5 MHz at code 0", 15.0, elapsed_us);

        // LOAD after DONE
        set_line(300.0, 200.0 / 31.0, 0.0, NO_STALL, NO_STALL);
        search("line 300-500 MHz again", 13.0, elapsed_us);
        load(5'd7, elapsed_us, finished);
        check(finished, "load: DONE rises");
        check(TRIM === 5'd7 && CODE === 5'd7,
              $sformatf("load: TRIM %0d, CODE %0d", TRIM, CODE));
        check(magnitude(real'(COUNT) - expected_count(7)) < 1.0,
              $sformatf("load: COUNT %0d for %0.2f", COUNT, expected_count(7)));
        check(ERROR === 1'b0 && RANGE === 1'b0, "load: ERROR and RANGE low");
        check(elapsed_us <= 3.0, $sformatf("load: %0.2f us to DONE", elapsed_us));
        $display("%-24s code %2d  count %3d  %5.2f us", "load 7", CODE, COUNT,
                 elapsed_us);

        // START and LOAD during a search
        fork
            search("START, LOAD in search", 13.0, elapsed_us);
            begin
                #4000;
                START = 1'b1;
                #1500;
                START = 1'b0;
                #1500;
                CODE_IN = 5'd3;
                LOAD    = 1'b1;
                #1500;
                LOAD    = 1'b0;
            end
        join
        check(magnitude(elapsed_us - reference_us) < 0.001,
              $sformatf("START, LOAD in search: %0.2f us, undisturbed %0.2f",
                        elapsed_us, reference_us));

        // START and LOAD across reset
        set_line(300.0, 200.0 / 31.0, 0.0, NO_STALL, NO_STALL);
        @(posedge REF);
        #200;
        START = 1'b1;
        RST_N = 1'b0;
        #1000;
        RST_N = 1'b1;
        repeat (6) @(posedge REF);
        check(EN_VCO === 1'b0 && DONE === 1'b0,
              "START held through reset: no search");
        START = 1'b0;
        search("search after held START", 13.0, elapsed_us);

        @(posedge REF);
        #200;
        LOAD  = 1'b1;
        RST_N = 1'b0;
        #1000;
        RST_N = 1'b1;
        repeat (6) @(posedge REF);
        check(EN_VCO === 1'b0 && DONE === 1'b0 && TRIM === 5'd16,
              "LOAD held through reset: no load");
        LOAD = 1'b0;

        // START raised between the first REF falling edge after RST_N and the
        // synchronised release, where a single flop would already have sampled
        // it low
        @(posedge REF);
        #200;
        RST_N = 1'b0;
        #1000;
        RST_N = 1'b1;
        @(posedge REF);
        #700;
        START = 1'b1;
        #3000;
        START = 1'b0;
        repeat (2) @(posedge REF);
        check(EN_VCO === 1'b0 && DONE === 1'b0,
              "START before the synchronised release: ignored");
        search("search after early START", 13.0, elapsed_us);

        // Stalled and slow rings
        apply_reset();
        set_line(300.0, 200.0 / 31.0, 0.0, 16, NO_STALL);
        expect_stall("stall from code 16", 5'd16, 3.0, 1'b1);

        apply_reset();
        set_line(401.0, 8.0, 21.0, 24, NO_STALL);
        expect_stall("stall from code 24", 5'd24, 5.0, 1'b1);

        apply_reset();
        set_line(395.0, 9.4, 11.0, 12, 12);
        expect_stall("stall at code 12 only", 5'd12, 7.0, 1'b1);

        apply_reset();
        set_line(300.0, 0.0, 0.0, 0, NO_STALL);
        expect_stall("dead ring", 5'd16, 3.0, 1'b1);

        apply_reset();
        set_line(100.0, 0.0, 0.0, NO_STALL, NO_STALL);
        expect_stall("100 MHz ring", 5'd16, 3.0, 1'b0);

        set_line(300.0, 200.0 / 31.0, 0.0, NO_STALL, NO_STALL);
        search("search after ERROR", 13.0, elapsed_us);

        // Saturation on LOAD
        apply_reset();
        set_line(560.0, 0.0, 0.0, NO_STALL, NO_STALL);
        load(5'd31, elapsed_us, finished);
        check(finished && COUNT === 8'd255 && ERROR === 1'b0,
              $sformatf("560 MHz load: COUNT %0d, ERROR %b", COUNT, ERROR));
        $display("%-24s code %2d  count %3d  %5.2f us", "load 31 at 560 MHz", CODE,
                 COUNT, elapsed_us);

        // Count accuracy over 16 start phases
        for (int point = 0; point < 3; point++) begin
            real mhz;
            int  misses;
            mhz    = 403.0 + point;
            sum    = 0.0;
            misses = 0;
            set_line(mhz, 0.0, 0.0, NO_STALL, NO_STALL);
            for (int phase = 0; phase < 16; phase++) begin
                apply_reset();
                start_delay_ns = phase * (2000.0 / mhz) / 16.0;
                load(5'd16, elapsed_us, finished);
                sum = sum + COUNT;
                if (!finished || ERROR !== 1'b0 ||
                    magnitude(real'(COUNT) - mhz / 2.0) >= 1.0)
                    misses++;
            end
            start_delay_ns = 0.0;
            check(misses == 0, $sformatf("%0.1f MHz: %0d counts off by 1 or more",
                                         mhz, misses));
            check(magnitude(sum / 16.0 - mhz / 2.0) < 0.25,
                  $sformatf("%0.1f MHz: mean count %0.3f for %0.3f", mhz,
                            sum / 16.0, mhz / 2.0));
            $display("%-24s mean count %7.3f  ideal %7.3f", $sformatf("%0.1f MHz",
                     mhz), sum / 16.0, mhz / 2.0);
        end

        // Reset in a search
        set_line(300.0, 200.0 / 31.0, 0.0, NO_STALL, NO_STALL);
        pulse(1'b0, 5'd0, sample_ns);
        #3000;
        RST_N = 1'b0;
        #1;
        check(!outputs_unknown() &&
              TRIM === 5'd16 && CODE === 5'd16 && COUNT === 8'd0 &&
              EN_VCO === 1'b0 && DONE === 1'b0 && ERROR === 1'b0 &&
              RANGE === 1'b0,
              "reset in a search: reset values");
        #1000;
        RST_N = 1'b1;
        repeat (2) @(posedge REF);

        check(unknown_events == 0,
              $sformatf("outputs unknown after reset %0d times", unknown_events));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
