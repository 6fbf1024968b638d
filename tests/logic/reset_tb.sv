`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim = 1'b0;
    logic       ramp_go = 1'b0;
    logic       check = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] fuse_code = 7'd0;
    logic       fuse_valid = 1'b0;
    logic [1:0] gain_select = 2'd0;
    logic       cds_go = 1'b0;
    logic       ramp_rst, sense, strobe, done, range_error, check_pass, window;
    logic [6:0] code;
    logic [1:0] gain;

    integer unknown_outputs = 0;
    integer samples = 0;
    integer failures = 0;
    integer releases = 0;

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

    // outputs packed first, since Icarus misreads $isunknown of a concatenation
    logic [15:0] outputs;
    assign outputs = {ramp_rst, sense, strobe, code, done, range_error, check_pass, gain, window};

    always @(negedge ramp_rst) releases = releases + 1;

    task automatic sample(input string where);
        integer bits;
        bits = 0;
        for (integer i = 0; i < 16; i = i + 1) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits = bits + 1;
        end
        samples = samples + 1;
        if (bits != 0) begin
            unknown_outputs = unknown_outputs + bits;
            $display("%0d unknown output bits %s at %0d ns: %b", bits, where, $time, outputs);
        end
    endtask

    // rst_n low for 3 clocks between clock edges, outputs sampled mid-cycle
    task automatic reset_and_watch(input string where, input integer clocks_after);
        @(negedge clk);
        #13 rst_n = 1'b0;
        #1 sample({where, " at reset"});
        repeat (3) begin
            @(negedge clk);
            sample({where, " in reset"});
        end
        #17 rst_n = 1'b1;
        repeat (clocks_after) begin
            @(negedge clk);
            sample({where, " after release"});
        end
    endtask

    initial begin
        // flip-flops power up unknown, so sampling starts at the first reset
        repeat (2) @(negedge clk);

        reset_and_watch("with every input low", 20);

        {trim, ramp_go, check, cds_go} = 4'b1111;
        gain_select = 2'd3;
        reset_and_watch("with every request high", 20);
        {trim, ramp_go, check, cds_go} = 4'b0000;

        fuse_valid = 1'b1;
        fuse_code = 7'b1011010;
        cmp = 1'b1;
        reset_and_watch("with fuse_valid high", 20);
        fuse_valid = 1'b0;

        // a reset in the middle of the power-up wait restarts it: a request 409 clocks after the
        // second release is dropped, and one at 519 clocks starts a search
        reset_and_watch("in the power-up wait", 386);
        fork
            reset_and_watch("after a reset in the power-up wait", 656);
            begin
                @(posedge rst_n);
                repeat (406) @(negedge clk);
                trim = 1'b1;
                repeat (3) @(negedge clk);
                trim = 1'b0;
                repeat (107) @(negedge clk);
                if (releases != 0) begin
                    failures = failures + 1;
                    $display("a request in the restarted power-up wait started a ramp");
                end
                trim = 1'b1;
                repeat (3) @(negedge clk);
                trim = 1'b0;
                repeat (10) @(negedge clk);
                if (releases != 1) begin
                    failures = failures + 1;
                    $display("a request after the power-up wait started %0d ramps", releases);
                end
            end
        join
        reset_and_watch("in a search", 20);

        // a check after the wait, reset in its second ramp
        fork
            reset_and_watch("before a check", 586);
            begin
                @(posedge rst_n);
                repeat (516) @(negedge clk);
                check = 1'b1;
                repeat (3) @(negedge clk);
                check = 1'b0;
            end
        join
        reset_and_watch("in a check", 20);

        // a CDS pair at x4 after the wait, reset in its full ramp with the window open
        fork
            reset_and_watch("before a CDS pair", 570);
            begin
                @(posedge rst_n);
                repeat (516) @(negedge clk);
                cds_go = 1'b1;
                repeat (3) @(negedge clk);
                cds_go = 1'b0;
                repeat (50) @(negedge clk);
                if (window !== 1'b1 || gain !== 2'd3 || ramp_rst !== 1'b0) begin
                    failures = failures + 1;
                    $display("no open window at x4 in the full ramp of a CDS pair");
                end
            end
        join
        // the reset ends the pair, and once released the idle gain follows gain_select again
        reset_and_watch("in a CDS pair", 20);
        if (window !== 1'b0 || gain !== 2'd3 || ramp_rst !== 1'b1) begin
            failures = failures + 1;
            $display("a reset in a CDS pair left window %b, gain %0d, ramp_rst %b", window, gain, ramp_rst);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        if (samples == 0) $fatal(1, "no output was sampled");
        if (failures != 0) $fatal(1, "%0d failures of the power-up wait or the CDS pair", failures);
        if (unknown_outputs != 0) $fatal(1, "%0d unknown output bits over %0d samples", unknown_outputs, samples);
        $finish;
    end

endmodule
