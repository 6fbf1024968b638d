`timescale 1ns / 1ps

// behavioural ramp and latched comparator
module ramp_model (
    input  logic       ramp_rst,
    input  logic       strobe,
    input  logic [6:0] code,
    input  logic [1:0] gain,
    output logic       cmp
);

    real    target = 64.0;
    real    release_time = 0.0;
    real    end_voltage = 0.0;
    integer strobe_code = -1;
    integer window_code = -1;
    integer window_gain = 0;

    function automatic real trim_law(input real value);
        return 0.76 + 0.48 * value / 128.0;
    endfunction

    function automatic real share(input integer setting);
        return (setting == 0) ? 1.0 : (setting == 1) ? 0.5 : 0.25;
    endfunction

    // code target + 0.5 meets vref exactly 5.0 us after release at x1
    function automatic real ramp_at(input real elapsed, input integer trial, input integer setting);
        return 0.3 + 0.9 * (elapsed / 5000.0) * share(setting) * trim_law(trial) / trim_law(target + 0.5);
    endfunction

    initial cmp = 1'b0;

    always @(negedge ramp_rst) begin
        release_time = $realtime;
        window_code = code;
        window_gain = gain;
    end

    always @(posedge strobe) begin
        strobe_code = code;
        end_voltage = ramp_at($realtime - release_time, code, gain);
        cmp <= #20 (end_voltage > 1.2);
    end

endmodule

module trim_search_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       trim = 1'b0;
    logic       ramp_go = 1'b0;
    logic       check = 1'b0;
    logic [6:0] fuse_code = 7'd0;
    logic       fuse_valid = 1'b0;
    logic [1:0] gain_select = 2'd0;
    logic       cds_go = 1'b0;
    logic       cmp;
    logic       ramp_rst, sense, strobe, done, range_error, check_pass, window;
    logic [6:0] code;
    logic [1:0] gain;

    integer failures = 0;
    integer unknown_outputs = 0;

    always #50 clk = ~clk;

    trim_search dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .trim        (trim),
        .ramp_go     (ramp_go),
        .check       (check),
        .cmp         (cmp),
        .fuse_code   (fuse_code),
        .fuse_valid  (fuse_valid),
        .gain_select (gain_select),
        .cds_go      (cds_go),
        .ramp_rst    (ramp_rst),
        .sense       (sense),
        .strobe      (strobe),
        .code        (code),
        .done        (done),
        .range_error (range_error),
        .check_pass  (check_pass),
        .gain        (gain),
        .window      (window)
    );

    ramp_model ramp (
        .ramp_rst (ramp_rst),
        .strobe   (strobe),
        .code     (code),
        .gain     (gain),
        .cmp      (cmp)
    );

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // outputs packed first, since Icarus misreads $isunknown of a concatenation
    function automatic logic unknown(input logic [15:0] outputs);
        return $isunknown(outputs);
    endfunction

    // output monitor, sampled mid-cycle
    logic       checking = 1'b0;
    logic       last_ramp_rst = 1'b1, last_sense = 1'b0, last_strobe = 1'b0, last_rst_n = 1'b0;
    logic       last_window = 1'b0;
    logic [6:0] last_code = 7'd64;
    logic [1:0] last_gain = 2'd0;
    integer     clock_count = 0;
    integer     release_at = -1000, sense_at = -1000, strobe_at = -1000, reset_at = -1000;
    integer     window_at = -1000, ramp_length = 0, window_length = 0;
    integer     strobes = 0, senses = 0, releases = 0, windows = 0;
    integer     strobe_code = -1, earlier_strobe_code = -1;

    always @(negedge clk) begin
        clock_count = clock_count + 1;

        if (checking) begin
            if (unknown({ramp_rst, sense, strobe, code, done, range_error, check_pass, gain, window})) begin
                unknown_outputs = unknown_outputs + 1;
                fail("unknown output");
            end

            if (ramp_rst && !last_ramp_rst) begin
                reset_at = clock_count;
                if (strobe) fail("ramp_rst rose while strobe is high");
                if (sense) fail("ramp_rst rose while sense is high");
                // rst_n cuts a window short on purpose, and a reset-phase ramp lasts 8 clocks
                ramp_length = clock_count - release_at;
                if (rst_n && last_rst_n && ramp_length != 51 && ramp_length != 8)
                    fail($sformatf("ramp of %0d clocks", ramp_length));
            end

            if (!ramp_rst && last_ramp_rst) begin
                releases = releases + 1;
                release_at = clock_count;
                if (clock_count - reset_at < 5) fail("reset phase shorter than 5 clocks");
            end

            if (sense && !last_sense) begin
                senses = senses + 1;
                sense_at = clock_count;
                if (ramp_rst) fail("sense rose during reset");
            end

            if (strobe && !last_strobe) begin
                strobes = strobes + 1;
                earlier_strobe_code = strobe_code;
                strobe_code = code;
                if (clock_count - release_at != 50)
                    fail($sformatf("window of %0d clocks", clock_count - release_at));
                if (clock_count - sense_at != 2)
                    fail($sformatf("sense rose %0d clocks before strobe", clock_count - sense_at));
                strobe_at = clock_count;
            end

            if (!strobe && last_strobe) begin
                if (clock_count - strobe_at != 1) fail("strobe not one clock long");
                if (sense) fail("sense did not fall with strobe");
                if (!ramp_rst) fail("ramp_rst did not rise as strobe fell");
            end

            // rst_n forces code and ramp_rst together
            if (code !== last_code && rst_n && last_rst_n && !(ramp_rst && last_ramp_rst))
                fail($sformatf("code moved from %0d to %0d outside reset", last_code, code));
            if (gain !== last_gain && rst_n && last_rst_n && !(ramp_rst && last_ramp_rst))
                fail($sformatf("gain moved from %0d to %0d outside reset", last_gain, gain));
            if (strobe && !last_strobe && gain !== 2'd0) fail($sformatf("decided ramp at gain %0d", gain));

            // counting window, opened with the release and never on a decided ramp
            if (window && !last_window) begin
                windows = windows + 1;
                window_at = clock_count;
                if (ramp_rst || !last_ramp_rst) fail("window rose away from a release");
            end
            if (!window && last_window) begin
                window_length = clock_count - window_at;
                if (rst_n && last_rst_n && !(window_length == 50 && !ramp_rst)
                    && !(window_length == 8 && ramp_rst && !last_ramp_rst))
                    fail($sformatf("window of %0d clocks", window_length));
            end
            if (window && (sense || strobe)) fail("window open with sense or strobe");
            if (window && ramp_rst) fail("window open in reset");
        end

        last_ramp_rst = ramp_rst;
        last_sense = sense;
        last_strobe = strobe;
        last_code = code;
        last_gain = gain;
        last_window = window;
        last_rst_n = rst_n;
    end

    localparam integer LAST_WAIT_EDGE = 513;
    localparam integer WAIT_CLOCKS = 516;

    task automatic clocks(input integer count);
        repeat (count) @(posedge clk);
        #10;
    endtask

    task automatic expect_known(input string where);
        if (unknown({ramp_rst, sense, strobe, code, done, range_error, check_pass, gain, window})) begin
            unknown_outputs = unknown_outputs + 1;
            fail({"unknown output ", where});
        end
    endtask

    // rst_n rises between clock edges, and the task returns just after the fourth edge
    task automatic apply_reset(input logic valid, input logic [6:0] fused);
        fuse_valid = valid;
        fuse_code = fused;
        #13 rst_n = 1'b0;
        #1 expect_known("in reset");
        clocks(3);
        #27 rst_n = 1'b1;
        clocks(4);
    endtask

    task automatic check_idle(input string where);
        if (!ramp_rst || sense || strobe) fail({"not idle ", where});
    endtask

    // ramps since a count of releases, senses and strobes, all of them imaging ramps
    task automatic check_imaging(input integer expected, input integer releases_before,
                                 input integer senses_before, input integer strobes_before,
                                 input string where);
        if (releases - releases_before != expected)
            fail($sformatf("%0d ramps %s, expected %0d", releases - releases_before, where, expected));
        if (senses != senses_before || strobes != strobes_before)
            fail({"sense or strobe rose during an imaging ramp ", where});
        if (expected != 0 && (ramp_length != 51 || window_length != 50))
            fail($sformatf("imaging ramp of %0d clocks with a window of %0d %s", ramp_length, window_length,
                           where));
    endtask

    // each pulse is acted on at the third clock edge after it rises
    task automatic pulse_trim;
        #17 trim = 1'b1;
        clocks(3);
        #23 trim = 1'b0;
    endtask

    task automatic pulse_go;
        #17 ramp_go = 1'b1;
        clocks(3);
        #23 ramp_go = 1'b0;
    endtask

    task automatic pulse_check;
        #17 check = 1'b1;
        clocks(3);
        #23 check = 1'b0;
    endtask

    task automatic pulse_cds;
        #17 cds_go = 1'b1;
        clocks(3);
        #23 cds_go = 1'b0;
    endtask

    task automatic pulse(input integer kind);
        case (kind)
            0: pulse_trim;
            1: pulse_go;
            2: pulse_check;
            default: pulse_cds;
        endcase
    endtask

    // a request and cds_go rising together
    task automatic pulse_with_cds(input integer kind);
        #17 cds_go = 1'b1;
        case (kind)
            0: trim = 1'b1;
            1: ramp_go = 1'b1;
            default: check = 1'b1;
        endcase
        clocks(3);
        #23 {trim, ramp_go, check, cds_go} = 4'b0000;
    endtask

    task automatic wait_done(input integer limit);
        for (integer count = 0; count < limit && done !== 1'b1; count = count + 1) clocks(1);
        clocks(2);
    endtask

    // one search to a known code
    task automatic search(input real target, input integer expected, input logic expected_error);
        integer start, first_strobe, first_sense;
        ramp.target = target;
        first_strobe = strobes;
        first_sense = senses;
        start = clock_count;
        pulse_trim;
        if (check_pass !== 1'b0) fail("trim did not clear check_pass");
        wait_done(8 * 56);
        if (done !== 1'b1) fail($sformatf("search for %0d never finished", expected));
        if (code !== expected) fail($sformatf("search ended at %0d, expected %0d", code, expected));
        if (range_error !== expected_error)
            fail($sformatf("range_error %b at code %0d", range_error, expected));
        if (check_pass !== 1'b0) fail("check_pass high after a search");
        if (strobes - first_strobe != 7 || senses - first_sense != 7)
            fail($sformatf("%0d strobes and %0d senses in a search", strobes - first_strobe, senses - first_sense));
        check_idle("after search");
        $display("search: target %5.1f, code %3d, range_error %b, %0d ramps, %0d clocks",
                 target, code, range_error, strobes - first_strobe, clock_count - start);
    endtask

    // one check of the present code, with the trial codes read at each strobe
    task automatic check_present(input integer present, input logic expected_pass);
        integer start, first_release, first_strobe, first_sense, below, above;
        below = (present == 0) ? 0 : present - 1;
        above = (present >= 125) ? 127 : present + 2;
        {first_release, first_sense, first_strobe} = {releases, senses, strobes};
        start = clock_count;
        pulse_check;
        if (done !== 1'b0 || check_pass !== 1'b0 || range_error !== 1'b0)
            fail("check did not clear done, check_pass and range_error");
        wait_done(3 * 56);
        if (done !== 1'b1) fail($sformatf("check of %0d never finished", present));
        if (releases - first_release != 2 || strobes - first_strobe != 2 || senses - first_sense != 2)
            fail($sformatf("%0d ramps, %0d strobes and %0d senses in a check", releases - first_release,
                           strobes - first_strobe, senses - first_sense));
        if (earlier_strobe_code != below || strobe_code != above)
            fail($sformatf("check of %0d tried %0d and %0d", present, earlier_strobe_code, strobe_code));
        if (code !== present) fail($sformatf("check of %0d left code %0d", present, code));
        if (check_pass !== expected_pass)
            fail($sformatf("check_pass %b at code %0d, target %0.1f", check_pass, present, ramp.target));
        if (range_error !== 1'b0) fail("range_error high after a check");
        check_idle("after check");
        $display("check: target %5.1f, code %3d, trials %3d and %3d, check_pass %b, %0d clocks",
                 ramp.target, present, earlier_strobe_code, strobe_code, check_pass, clock_count - start);
    endtask

    // a fused code checked after the power-up wait
    task automatic check_fused(input integer fused, input real target, input logic expected_pass);
        apply_reset(1'b1, fused[6:0]);
        fuse_valid = 1'b0;
        clocks(WAIT_CLOCKS);
        ramp.target = target;
        check_present(fused, expected_pass);
    endtask

    // reset, then one request acted on at a given clock edge after rst_n rises
    task automatic request_after_reset(input integer kind, input integer edge_number);
        apply_reset(1'b0, 7'd0);
        clocks(edge_number - 7);
        pulse(kind);
    endtask

    integer strobes_before, senses_before, releases_before;
    string  request_names[4] = '{"trim", "ramp_go", "check", "cds_go"};

    // one CDS pair, clock by clock from its acceptance, with gain_select moved twice inside it;
    // once the pair ends the gain follows gain_select again
    task automatic cds_pair(input logic [1:0] setting);
        integer first_release, first_sense, first_strobe, first_window;
        logic       expected_reset, expected_window;
        logic [6:0] code_before;
        logic       done_before;
        {first_release, first_sense, first_strobe, first_window} = {releases, senses, strobes, windows};
        code_before = code;
        done_before = done;
        gain_select = setting;
        pulse_cds;
        gain_select = ~setting;
        for (integer edge_number = 1; edge_number <= 75; edge_number = edge_number + 1) begin
            clocks(1);
            if (edge_number == 7) gain_select = setting + 2'd1;
            expected_reset = !((edge_number >= 5 && edge_number < 13) || (edge_number >= 18 && edge_number < 69));
            expected_window = (edge_number >= 5 && edge_number < 13) || (edge_number >= 18 && edge_number < 68);
            if (ramp_rst !== expected_reset || window !== expected_window || sense || strobe
                || (edge_number < 69 && gain !== setting))
                fail($sformatf("CDS pair at x%0d, clock %0d: ramp_rst %b, window %b, gain %0d", 1 << setting,
                               edge_number, ramp_rst, window, gain));
        end
        if (releases - first_release != 2 || windows - first_window != 2)
            fail($sformatf("%0d ramps and %0d windows in a CDS pair", releases - first_release,
                           windows - first_window));
        if (senses != first_sense || strobes != first_strobe) fail("sense or strobe rose in a CDS pair");
        if (ramp.window_gain != setting) fail("full ramp of a CDS pair at another gain");
        if (code !== code_before || done !== done_before) fail("CDS pair changed the code or done");
        if (gain !== setting + 2'd1) fail("gain does not follow gain_select after a CDS pair");
        check_idle("after a CDS pair");
    endtask

    // one imaging ramp at a gain setting
    task automatic imaging_at(input logic [1:0] setting);
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        gain_select = setting;
        pulse_go;
        clocks(70);
        check_imaging(1, releases_before, senses_before, strobes_before, "at a gain setting");
        if (ramp.window_gain != setting || gain !== setting)
            fail($sformatf("imaging ramp at gain %0d, gain_select %0d", ramp.window_gain, setting));
    endtask


    initial begin
        // reset test: rst_n is asserted from x, as at power-up
        $timeformat(-9, 1, " ns", 10);
        #5 rst_n = 1'b0;
        #1 expect_known("at reset");
        clocks(3);
        checking = 1'b1;
        if (code !== 7'd64 || done !== 1'b0 || range_error !== 1'b0 || check_pass !== 1'b0) fail("reset state");
        check_idle("in reset");
        #37 rst_n = 1'b1;
        clocks(6);
        if (code !== 7'd64 || done !== 1'b0) fail("state after reset release");
        check_idle("after reset");
        if (strobes != 0) fail("ramp without request");

        // power-up wait: the reset synchroniser takes 2 clocks and the wait 512 more, so a request
        // acted on at the 513th clock edge after rst_n rises is dropped and one at the 514th starts
        ramp.target = 90.0;
        for (integer kind = 0; kind < 4; kind = kind + 1) begin
            request_after_reset(kind, LAST_WAIT_EDGE);
            releases_before = releases;
            clocks(100);
            if (releases != releases_before)
                fail({request_names[kind], " at the end of the power-up wait started a ramp"});
            if (code !== 7'd64 || done !== 1'b0) fail({request_names[kind], " in the power-up wait moved the state"});
            check_idle("after a request in the power-up wait");

            request_after_reset(kind, LAST_WAIT_EDGE + 1);
            releases_before = releases;
            clocks(10);
            if (releases != releases_before + 1)
                fail({request_names[kind], " just after the power-up wait started no ramp"});
            wait_done(8 * 56);
            if (kind == 0 && (code !== 7'd90 || done !== 1'b1)) fail("search just after the power-up wait");
            if (kind == 1 && (code !== 7'd64 || done !== 1'b0)) fail("ramp_go just after the power-up wait");
            if (kind == 2 && (code !== 7'd64 || done !== 1'b1 || check_pass !== 1'b0))
                fail("check just after the power-up wait");
            if (kind == 3 && (code !== 7'd64 || done !== 1'b0 || releases != releases_before + 2))
                fail("cds_go just after the power-up wait");
        end

        // requests raised in the wait and held across its end start nothing
        apply_reset(1'b0, 7'd0);
        releases_before = releases;
        clocks(356);
        {trim, ramp_go, check, cds_go} = 4'b1111;
        clocks(WAIT_CLOCKS);
        if (releases != releases_before) fail("requests held across the end of the power-up wait started a ramp");
        {trim, ramp_go, check, cds_go} = 4'b0000;
        clocks(60);
        if (releases != releases_before) fail("requests falling after the power-up wait started a ramp");

        // searches to known codes
        search(90.0, 90, 1'b0);
        search(64.0, 64, 1'b0);
        search(63.0, 63, 1'b0);
        search(1.0, 1, 1'b0);
        search(37.0, 37, 1'b0);
        search(126.0, 126, 1'b0);
        search(0.0, 0, 1'b1);
        search(-20.0, 0, 1'b1);
        search(127.0, 127, 1'b1);
        search(150.0, 127, 1'b1);

        // one ramp leaves code and done alone
        search(90.0, 90, 1'b0);
        ramp.target = 20.0;
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_go;
        clocks(70);
        check_imaging(1, releases_before, senses_before, strobes_before, "for one ramp_go");
        if (ramp.window_code != 90) fail("ramp_go ramp did not use the trimmed code");
        if (code !== 7'd90 || done !== 1'b1 || range_error !== 1'b0) fail("ramp_go changed the result");
        check_idle("after ramp_go");

        // trim held high starts one search only
        ramp.target = 45.0;
        strobes_before = strobes;
        #17 trim = 1'b1;
        clocks(3 * 56 * 7);
        if (strobes - strobes_before != 7) fail($sformatf("%0d ramps with trim held high", strobes - strobes_before));
        if (code !== 7'd45 || done !== 1'b1) fail("held trim result");
        trim = 1'b0;
        clocks(60);
        if (strobes - strobes_before != 7) fail("trim fall started a ramp");

        // ramp_go held high runs one ramp only
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        #17 ramp_go = 1'b1;
        clocks(4 * 56);
        check_imaging(1, releases_before, senses_before, strobes_before, "with ramp_go held high");
        ramp_go = 1'b0;
        clocks(60);
        check_imaging(1, releases_before, senses_before, strobes_before, "after ramp_go fell");

        // requests while busy are dropped
        ramp.target = 100.0;
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_trim;
        clocks(100);
        pulse_go;
        clocks(100);
        pulse_trim;
        clocks(8 * 56);
        if (releases - releases_before != 7 || strobes - strobes_before != 7)
            fail($sformatf("%0d ramps with requests during a search", releases - releases_before));
        if (code !== 7'd100) fail("search disturbed by requests");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_go;
        clocks(20);
        pulse_trim;
        clocks(100);
        check_imaging(1, releases_before, senses_before, strobes_before, "with trim during a ramp_go ramp");
        if (done !== 1'b1) fail("trim accepted during a ramp_go ramp");

        // reset in the middle of a search
        ramp.target = 30.0;
        pulse_trim;
        clocks(150);
        apply_reset(1'b0, 7'd0);
        if (code !== 7'd64 || done !== 1'b0) fail("reset during a search");
        check_idle("after reset during a search");

        // fused code
        apply_reset(1'b1, 7'd37);
        if (code !== 7'd37 || done !== 1'b0) fail($sformatf("fused code %0d after reset", code));
        fuse_valid = 1'b0;
        fuse_code = 7'd99;
        clocks(WAIT_CLOCKS);
        if (code !== 7'd37) fail("fuse inputs read after reset release");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_go;
        clocks(70);
        check_imaging(1, releases_before, senses_before, strobes_before, "with the fused code");
        if (ramp.window_code != 37) fail("ramp with the fused code");
        if (code !== 7'd37 || done !== 1'b0) fail("ramp_go after fuse load");

        // a request held through reset starts nothing
        trim = 1'b1;
        apply_reset(1'b0, 7'd0);
        releases_before = releases;
        clocks(WAIT_CLOCKS + 100);
        if (releases != releases_before) fail("trim held through reset started a search");
        trim = 1'b0;
        clocks(5);
        search(77.0, 77, 1'b0);

        // check of a searched code, then of fused codes around the crossing
        search(64.0, 64, 1'b0);
        check_present(64, 1'b1);
        check_fused(64, 64.0, 1'b1);
        check_fused(63, 64.0, 1'b1);
        check_fused(65, 64.0, 1'b1);
        check_fused(62, 64.0, 1'b0);
        check_fused(66, 64.0, 1'b0);
        check_fused(1, 1.0, 1'b1);
        check_fused(125, 125.0, 1'b1);

        // at the range ends the decisions alone would pass
        check_fused(0, 1.0, 1'b0);
        check_fused(0, 0.0, 1'b0);
        check_fused(126, 126.0, 1'b0);
        check_fused(127, 126.0, 1'b0);

        // a check clears range_error and check_pass, a ramp_go leaves check_pass, and a trim or a reset clears it
        search(150.0, 127, 1'b1);
        ramp.target = 126.0;
        check_present(127, 1'b0);
        ramp.target = 37.0;
        search(37.0, 37, 1'b0);
        check_present(37, 1'b1);
        pulse_go;
        clocks(70);
        if (check_pass !== 1'b1 || done !== 1'b1) fail("ramp_go changed check_pass or done");
        check_present(37, 1'b1);
        search(37.0, 37, 1'b0);
        check_present(37, 1'b1);
        apply_reset(1'b0, 7'd0);
        if (check_pass !== 1'b0 || done !== 1'b0) fail("reset left check_pass or done");
        clocks(WAIT_CLOCKS);

        // a check during a search or an imaging ramp is dropped
        ramp.target = 50.0;
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_trim;
        clocks(100);
        pulse_check;
        clocks(250);
        pulse_check;
        wait_done(8 * 56);
        clocks(150);
        if (releases - releases_before != 7 || strobes - strobes_before != 7)
            fail($sformatf("%0d ramps with check requests during a search", releases - releases_before));
        if (code !== 7'd50 || done !== 1'b1 || check_pass !== 1'b0) fail("search disturbed by check requests");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_go;
        clocks(20);
        pulse_check;
        clocks(100);
        check_imaging(1, releases_before, senses_before, strobes_before, "with check during a ramp_go ramp");
        if (code !== 7'd50 || done !== 1'b1) fail("check accepted during a ramp_go ramp");

        // trim and ramp_go during a check are dropped
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_check;
        clocks(20);
        pulse_trim;
        clocks(60);
        pulse_go;
        wait_done(3 * 56);
        clocks(100);
        if (releases - releases_before != 2 || strobes - strobes_before != 2)
            fail($sformatf("%0d ramps with trim and ramp_go during a check", releases - releases_before));
        if (code !== 7'd50 || done !== 1'b1 || check_pass !== 1'b1) fail("check disturbed by trim and ramp_go");

        // the gain of each imaging ramp, and gain_select followed while idle
        for (integer setting = 0; setting < 4; setting = setting + 1) imaging_at(setting[1:0]);
        clocks(100);
        if (gain !== 2'd3) fail("gain not held after an imaging ramp");
        gain_select = 2'd1;
        clocks(3);
        if (gain !== 2'd1) fail("gain does not follow gain_select while idle");

        // search and check at x1 whatever gain_select, and gain_select followed again after them
        gain_select = 2'd3;
        search(71.0, 71, 1'b0);
        clocks(3);
        if (gain !== 2'd3) fail("gain does not return to gain_select after a search");
        imaging_at(2'd2);
        check_present(71, 1'b1);
        clocks(3);
        if (gain !== 2'd2) fail("gain does not return to gain_select after a check");

        // CDS pairs at every gain, with gain_select moved inside them
        for (integer setting = 0; setting < 4; setting = setting + 1) begin
            cds_pair(setting[1:0]);
            clocks(10);
        end

        // priority: trim, check and ramp_go win over cds_go on one edge
        ramp.target = 71.0;
        gain_select = 2'd1;
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_with_cds(0);
        wait_done(8 * 56);
        clocks(100);
        if (releases - releases_before != 7 || strobes - strobes_before != 7 || code !== 7'd71 || gain !== 2'd1)
            fail("trim and cds_go on one edge");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_with_cds(2);
        wait_done(3 * 56);
        clocks(100);
        if (releases - releases_before != 2 || strobes - strobes_before != 2 || check_pass !== 1'b1)
            fail("check and cds_go on one edge");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_with_cds(1);
        clocks(100);
        check_imaging(1, releases_before, senses_before, strobes_before, "with cds_go on the same edge");
        if (gain !== 2'd1) fail("ramp_go and cds_go on one edge");

        // cds_go during a search, an imaging ramp or a pair is dropped, and requests during a pair too
        ramp.target = 40.0;
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_trim;
        clocks(100);
        pulse_cds;
        clocks(60);
        pulse_cds;
        wait_done(8 * 56);
        clocks(100);
        if (releases - releases_before != 7 || strobes - strobes_before != 7 || code !== 7'd40)
            fail("search disturbed by cds_go");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_go;
        clocks(20);
        pulse_cds;
        clocks(100);
        check_imaging(1, releases_before, senses_before, strobes_before, "with cds_go during a ramp_go ramp");
        {releases_before, senses_before, strobes_before} = {releases, senses, strobes};
        pulse_cds;
        clocks(2);
        pulse_trim;
        clocks(10);
        pulse_check;
        clocks(20);
        pulse_go;
        clocks(10);
        pulse_cds;
        clocks(100);
        if (releases - releases_before != 2 || strobes != strobes_before || code !== 7'd40 || done !== 1'b1)
            fail("CDS pair disturbed by other requests");

        // cds_go held high runs one pair only
        releases_before = releases;
        #17 cds_go = 1'b1;
        clocks(4 * 56);
        cds_go = 1'b0;
        clocks(60);
        if (releases - releases_before != 2)
            fail($sformatf("%0d ramps with cds_go held high", releases - releases_before));

        // reset in the full ramp of a pair
        gain_select = 2'd2;
        pulse_cds;
        clocks(40);
        if (!window || gain !== 2'd2) fail("no open window before a reset in a CDS pair");
        #13 rst_n = 1'b0;
        #1 expect_known("in reset");
        if (window || gain !== 2'd0) fail("window or gain left by a reset during a CDS pair");
        clocks(3);
        #27 rst_n = 1'b1;
        clocks(4);
        if (window || gain !== 2'd2 || code !== 7'd64) fail("reset during a CDS pair");
        check_idle("after reset during a CDS pair");
        clocks(WAIT_CLOCKS);

        // tester sequence: trim, fuse the code, reset with fuse_valid, check
        search(83.0, 83, 1'b0);
        check_fused(code, 83.0, 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "trim_search testbench failed");
        $finish;
    end

endmodule
