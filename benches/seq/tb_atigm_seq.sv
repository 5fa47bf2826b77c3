// Self-checking testbench of atigm_seq around the loop and search block model

`timescale 1ns/1ps

module tb_atigm_seq;

    localparam int CASES = 89;
    localparam int STEPS = 400;            // wait for done in steps of 1 us
    localparam real QUIET = 20000.0;       // time after done with no clock, ns
    localparam logic [4:0] PIN_CODE = 5'd22;

    logic en = 1'b0;
    logic cal = 1'b1;
    logic rng = 1'b0;
    logic [4:0] pins = PIN_CODE;
    logic [4:0] in;
    logic [15:0] out;
    logic rst_n, done_pin, err_pin;
    logic [4:0] code_pin;

    atigm_seq_cosim dut (.in(in), .out(out));
    atigm_seq_model model (.en(en), .cal(cal), .rng(rng), .pins(pins), .out(out), .in(in), .rst_n(rst_n),
                           .done_pin(done_pin), .err_pin(err_pin), .code_pin(code_pin));

    wire run = out[15];

    // listed misses
    string miss_names[$];
    string miss_reasons[$];

    task automatic read_misses();
        string path, line, name, reason;
        int file;
        if (!$value$plusargs("misses=%s", path)) $fatal(1, "no +misses=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s", name) != 1) continue;
            reason = line.substr(name.len(), line.len() - 1);
            if (reason.len() > 0 && reason[reason.len() - 1] == "\n") reason = reason.substr(0, reason.len() - 2);
            miss_names.push_back(name);
            miss_reasons.push_back(reason);
        end
        $fclose(file);
    endtask

    int cases = 0;
    int failures = 0;
    int misses = 0;

    task automatic verdict(input string name, input bit ok, input string detail);
        int listed = -1;
        cases++;
        foreach (miss_names[index]) if (miss_names[index] == name) listed = index;
        if (model.violations != 0) detail = {detail, ", ", $sformatf("%0d protocol faults, first %s", model.violations, model.violation)};
        if (ok) begin
            if (listed >= 0) detail = {detail, " (listed as a miss but passes)"};
            $display("PASS %s: %s", name, detail);
        end else if (listed >= 0) begin
            misses++;
            $display("FAIL %s: %s (listed miss:%s)", name, detail, miss_reasons[listed]);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // en low, then a wake with a fresh protocol record
    task automatic sleep_for(input real ns);
        en = 1'b0;
        #(ns);
    endtask

    task automatic wake();
        sleep_for(5000.0);
        model.clear();
        en = 1'b1;
    endtask

    task automatic wait_done(output bit ok);
        ok = 1'b0;
        repeat (STEPS) begin
            #1000;
            if (done_pin === 1'b1) begin
                ok = 1'b1;
                return;
            end
        end
    endtask

    // in steps of 1 ns, to catch the moment
    task automatic wait_decisions(input int count, output bit reached);
        reached = 1'b0;
        repeat (STEPS * 1000) begin
            #1;
            if (model.decisions >= count && rst_n) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    task automatic wait_done_edge(output bit reached);
        reached = 1'b0;
        repeat (STEPS * 1000) begin
            #1;
            if (done_pin === 1'b1) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    // done stays up and the clock stays stopped
    task automatic hold_done(output bit ok);
        int edges;
        edges = model.edges;
        #(QUIET);
        ok = done_pin === 1'b1 && model.edges == edges && run === 1'b0;
    endtask

    typedef struct packed {
        bit finished;
        bit quiet;
        int code;
        bit err;
    } result_t;

    // an unknown code or err counts as no done
    task automatic settle_result(output result_t result);
        wait_done(result.finished);
        if (result.finished) hold_done(result.quiet);
        if ((^{code_pin, err_pin}) === 1'bx) result.finished = 1'b0;
        result.code = code_pin;
        result.err = err_pin;
    endtask

    // each range's result, the selected one first, with an rng change between them
    task automatic both_results(output result_t [1:0] results);
        result_t selected, other;
        int first;
        first = rng;
        settle_result(selected);
        rng = !rng;
        #1;
        if (done_pin !== 1'b0) selected.quiet = 1'b0;
        settle_result(other);
        results[first] = selected;
        results[!first] = other;
    endtask

    function automatic string range_name(input int range);
        return range ? "high" : "low";
    endfunction

    // a search judged against the code nearest each range's target
    task automatic judge_search(input string name, input result_t [1:0] results, input int decisions);
        int rails = 0;
        foreach (results[range]) if (results[range].code == 0 || results[range].code == 31) rails++;
        for (int range = 0; range < 2; range++) begin
            int expected, passing;
            string detail;
            bit ok;
            expected = model.nearest(range);
            passing = model.passing(range);
            detail = $sformatf("code %0d, nearest %0d (gm %+.2f %%), lowest passing %0d, gm %+.2f %%, %0d decisions, %.1f us to done",
                               results[range].code, expected, model.error_pct(expected, range), passing,
                               model.error_pct(results[range].code, range), decisions,
                               (model.finished - model.released) / 1000.0);
            ok = results[range].finished && results[range].quiet && !results[range].err && results[range].code == passing
                 && results[range].code == expected && decisions == 10 + 2 * rails && model.violations == 0;
            if (!results[range].finished) detail = {detail, ", no done"};
            else if (!results[range].quiet) detail = {detail, ", clock or done moved after done"};
            if (results[range].err) detail = {detail, ", err"};
            verdict({name, "_", range_name(range)}, ok, detail);
        end
    endtask

    // rext open or shorted: err, and the pins' code in use
    task automatic judge_fault(input string name, input result_t [1:0] results, input int decisions);
        for (int range = 0; range < 2; range++) begin
            bit ok;
            ok = results[range].finished && results[range].quiet && results[range].err
                 && results[range].code == PIN_CODE && decisions == 14 && model.rail_checks == 4 && model.violations == 0;
            verdict({name, "_", range_name(range)}, ok,
                    $sformatf("err %0d, code %0d (pins %0d), %0d decisions, %0d rail checks, done %0d", results[range].err,
                              results[range].code, PIN_CODE, decisions, model.rail_checks, results[range].finished));
        end
    endtask

    task automatic part(input real r_ext, input real low, input real high);
        model.r_ext = r_ext;
        model.process[0] = low;
        model.process[1] = high;
        model.rext_open = 0;
        model.open_held = 0;
        model.rext_short = 0;
        model.period = 250.0;
    endtask

    task automatic search_case(input string name, input real r_ext, input real low, input real high, input real period);
        result_t [1:0] results;
        int decisions;
        part(r_ext, low, high);
        model.period = period;
        rng = 1'b0;
        wake();
        settle_result(results[0]);
        decisions = model.decisions;
        both_results(results);
        judge_search(name, results, decisions);
    endtask

    // process factors that put a range's nearest code at a rail, or beyond it
    function automatic real rail_process(input int range, input int code, input real beyond);
        real saved_process, saved_ohms;
        saved_process = model.process[range];
        saved_ohms = model.r_ext;
        model.process[range] = 1.0;
        model.r_ext = 10.0e3;
        rail_process = model.target(range) / model.gm(code, range) * beyond;
        model.process[range] = saved_process;
        model.r_ext = saved_ohms;
    endfunction

    task automatic fault_case(input string name, input bit open, input bit held, input bit short);
        result_t [1:0] results;
        int decisions;
        part(10.0e3, 1.0, 1.0);
        model.rext_open = open;
        model.open_held = held;
        model.rext_short = short;
        rng = 1'b0;
        wake();
        settle_result(results[0]);
        decisions = model.decisions;
        both_results(results);
        judge_fault(name, results, decisions);
    endtask

    // en low for a while at some point of a search, then the search again from the start
    task automatic en_case(input string name, input int after_decisions, input real delay, input real low_ns);
        result_t [1:0] results;
        int decisions;
        bit reached;
        part(9.6e3, 1.0, 1.0);
        rng = 1'b0;
        wake();
        wait_decisions(after_decisions, reached);
        #(delay);
        en = 1'b0;
        #(low_ns);
        en = 1'b1;
        settle_result(results[0]);
        decisions = model.decisions;
        both_results(results);
        if (!reached) results[0].finished = 1'b0;
        judge_search(name, results, decisions);
    endtask

    real rng_times[$];

    // rng changes at times in a search: done with the pin's range, then the other range
    task automatic rng_case(input string name, input real pulse);
        result_t [1:0] results;
        result_t first, second;
        int decisions, selected;
        part(11.2e3, 1.0, 1.0);
        rng = 1'b0;
        wake();
        foreach (rng_times[index]) begin
            #(rng_times[index]);
            rng = !rng;
            if (pulse > 0.0) begin
                #(pulse);
                rng = !rng;
            end
        end
        selected = rng;
        settle_result(first);
        decisions = model.decisions;
        rng = !rng;
        settle_result(second);
        results[selected] = first;
        results[!selected] = second;
        judge_search(name, results, decisions);
    endtask

    initial begin
        result_t [1:0] results;
        int decisions;
        bit reached;

        read_misses();
        $display("declared seq %0d", CASES);

        // R_ext from 8 to 12 kOhm
        for (int index = 0; index <= 16; index++) begin
            real r_ext;
            r_ext = 8.0e3 + 250.0 * index;
            search_case($sformatf("sweep_%0d", $rtoi(r_ext)), r_ext, 1.0, 1.0, 250.0);
        end

        // the slowest and fastest clocks
        search_case("clock_2m5_9300", 9.3e3, 1.0, 1.0, 400.0);
        search_case("clock_2m5_11700", 11.7e3, 1.0, 1.0, 400.0);
        search_case("clock_6m_8600", 8.6e3, 1.0, 1.0, 1000.0 / 6.0);
        search_case("clock_6m_10700", 10.7e3, 1.0, 1.0, 1000.0 / 6.0);

        // good parts at a rail code
        search_case("rail_0", 10.0e3, rail_process(0, 0, 1.004), rail_process(1, 0, 1.004), 250.0);
        search_case("rail_31", 10.0e3, rail_process(0, 31, 0.996), rail_process(1, 31, 0.996), 250.0);
        search_case("beyond_0", 10.0e3, rail_process(0, 0, 1.08), rail_process(1, 0, 1.08), 250.0);
        search_case("beyond_31", 10.0e3, rail_process(0, 31, 0.92), rail_process(1, 31, 0.92), 250.0);
        search_case("rails_split", 10.0e3, rail_process(0, 0, 1.004), rail_process(1, 31, 0.996), 400.0);

        // rext open or shorted
        fault_case("rext_open", 1, 0, 0);
        fault_case("rext_open_held", 1, 1, 0);
        fault_case("rext_short", 0, 0, 1);

        // en edges during a search
        en_case("en_low_search", 2, 300.0, 1000.0);
        en_case("en_low_second_range", 7, 1100.0, 3000.0);
        en_case("en_low_apply", 10, 1000.0, 1000.0);
        en_case("en_glitch", 4, 2000.0, 30.0);
        en_case("en_low_done", 10, 10000.0, 2000.0);

        // en low during a rail check: the search again and err again
        part(10.0e3, 1.0, 1.0);
        model.rext_short = 1;
        rng = 1'b0;
        wake();
        wait_decisions(6, reached);
        #2000;
        en = 1'b0;
        #1000;
        en = 1'b1;
        settle_result(results[0]);
        decisions = model.decisions;
        both_results(results);
        if (!reached) results[0].finished = 1'b0;
        judge_fault("en_low_rail_check", results, decisions);

        // rng edges during a search
        rng_times = '{10000.0};
        rng_case("rng_first_range", 0.0);
        rng_times = '{40000.0};
        rng_case("rng_second_range", 0.0);
        rng_times = '{58500.0};
        rng_case("rng_apply", 0.0);
        rng_times = '{3000.0, 9000.0, 14000.0, 20000.0, 31000.0, 47000.0, 55000.0};
        rng_case("rng_many", 0.0);
        rng_times = '{20000.0, 37000.0};
        rng_case("rng_pulses", 60.0);

        // rng at the moment done rises, and a pulse shorter than a clock after done
        part(8.8e3, 1.0, 1.0);
        rng = 1'b0;
        wake();
        wait_done_edge(reached);
        decisions = model.decisions;
        rng = 1'b1;
        settle_result(results[1]);
        rng = 1'b0;
        #10;
        rng = 1'b1;
        #30;
        rng = 1'b0;
        settle_result(results[0]);
        if (!reached) results[1].finished = 1'b0;
        judge_search("rng_at_done", results, decisions);

        // a restart after done finds a new part's codes
        part(9.1e3, 1.0, 1.0);
        rng = 1'b0;
        wake();
        settle_result(results[0]);
        model.r_ext = 11.9e3;
        sleep_for(3000.0);
        en = 1'b1;
        settle_result(results[0]);
        decisions = model.decisions;
        both_results(results);
        judge_search("restart", results, decisions);

        // cal = 0: the pins' code, done once the loop has settled, no decisions
        part(10.0e3, 1.0, 1.0);
        cal = 1'b0;
        rng = 1'b0;
        wake();
        settle_result(results[0]);
        decisions = model.decisions;
        rng = 1'b1;
        #1;
        reached = done_pin === 1'b0;
        settle_result(results[1]);
        if (!reached) results[1].quiet = 1'b0;
        for (int range = 0; range < 2; range++) begin
            bit ok;
            ok = results[range].finished && results[range].quiet && !results[range].err && results[range].code == PIN_CODE
                 && decisions == 0 && model.decisions == 0 && model.violations == 0
                 && model.finished - model.released >= 1800.0;
            verdict({"cal0_", range_name(range)}, ok,
                    $sformatf("code %0d (pins %0d), %0d decisions, err %0d, done %0d, %.2f us to done", results[range].code,
                              PIN_CODE, decisions, results[range].err, results[range].finished,
                              (model.finished - model.released) / 1000.0));
        end

        // cal = 0 with rext open: still the pins, no err
        model.rext_open = 1;
        wake();
        settle_result(results[1]);
        verdict("cal0_rext_open", results[1].finished && results[1].quiet && !results[1].err && results[1].code == PIN_CODE
                && model.decisions == 0 && model.violations == 0,
                $sformatf("code %0d, err %0d, %0d decisions", results[1].code, results[1].err, model.decisions));

        // back to cal = 1 at the next wake
        cal = 1'b1;
        search_case("cal1_after_cal0", 10.4e3, 1.0, 1.0, 250.0);

        $display("total seq cases %0d failures %0d misses %0d", cases, failures, misses);
        if (cases != CASES) $display("case count %0d against %0d declared", cases, CASES);
        $finish;
    end

endmodule
