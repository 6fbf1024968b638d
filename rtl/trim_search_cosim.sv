`timescale 1ns / 1ps

// d_cosim maps its first port element to the most significant bit of each vector
module trim_search_cosim (
    input  wire [13:0] inputs,
    output wire [12:0] outputs
);

    wire       clk, rst_n, trim, ramp_go, check, cmp, fuse_valid;
    wire [6:0] fuse_code;
    wire       ramp_rst, sense, strobe, done, range_error, check_pass;
    wire [6:0] code;

    assign {clk, rst_n, trim, ramp_go, check, cmp, fuse_valid, fuse_code} = inputs;
    assign outputs = {ramp_rst, sense, strobe, code, done, range_error, check_pass};

    trim_search logic_core (
        .clk         (clk),
        .rst_n       (rst_n),
        .trim        (trim),
        .ramp_go     (ramp_go),
        .check       (check),
        .cmp         (cmp),
        .fuse_code   (fuse_code),
        .fuse_valid  (fuse_valid),
        .ramp_rst    (ramp_rst),
        .sense       (sense),
        .strobe      (strobe),
        .code        (code),
        .done        (done),
        .range_error (range_error),
        .check_pass  (check_pass)
    );

endmodule
