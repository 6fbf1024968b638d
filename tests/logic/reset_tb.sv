`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim = 1'b0;
    logic       ramp_go = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] fuse_code = 7'd0;
    logic       fuse_valid = 1'b0;
    logic       ramp_rst, sense, strobe, done, range_error;
    logic [6:0] code;

    integer unknown_outputs = 0;
    integer samples = 0;

    always #50 clk = ~clk;

    trim_search dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .trim        (trim),
        .ramp_go     (ramp_go),
        .cmp         (cmp),
        .fuse_code   (fuse_code),
        .fuse_valid  (fuse_valid),
        .ramp_rst    (ramp_rst),
        .sense       (sense),
        .strobe      (strobe),
        .code        (code),
        .done        (done),
        .range_error (range_error)
    );

    // Icarus misreads $isunknown of a concatenation, so the outputs are packed first
    logic [11:0] outputs;
    assign outputs = {ramp_rst, sense, strobe, code, done, range_error};

    task automatic sample(input string where);
        integer bits;
        bits = 0;
        for (integer i = 0; i < 12; i = i + 1) begin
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

        trim = 1'b1;
        ramp_go = 1'b1;
        reset_and_watch("with trim and ramp_go high", 20);
        trim = 1'b0;
        ramp_go = 1'b0;

        fuse_valid = 1'b1;
        fuse_code = 7'b1011010;
        cmp = 1'b1;
        reset_and_watch("with fuse_valid high", 20);
        fuse_valid = 1'b0;

        // a search started right after release, watched over two ramps and the next reset
        fork
            reset_and_watch("before a search", 130);
            begin
                repeat (8) @(negedge clk);
                #21 trim = 1'b1;
                repeat (3) @(negedge clk);
                trim = 1'b0;
            end
        join
        reset_and_watch("in a search", 20);

        $display("unknown_outputs = %0d", unknown_outputs);
        if (samples == 0) $fatal(1, "no output was sampled");
        if (unknown_outputs != 0) $fatal(1, "%0d unknown output bits over %0d samples", unknown_outputs, samples);
        $finish;
    end

endmodule
