`timescale 1ns / 1ps

// d_cosim maps its first port element to the most significant bit of each vector
module trim_search_cosim (
    input  wire [16:0] inputs,
    output wire [15:0] outputs
);

    wire       clk, rst_n, trim, ramp_go, check, cmp, fuse_valid, cds_go;
    wire [6:0] fuse_code;
    wire [1:0] gain_select;
    wire       ramp_rst, sense, strobe, done, range_error, check_pass, window;
    wire [6:0] code;
    wire [1:0] gain;

    assign {clk, rst_n, trim, ramp_go, check, cmp, fuse_valid, fuse_code, gain_select, cds_go} = inputs;
    assign outputs = {ramp_rst, sense, strobe, code, done, range_error, check_pass, gain, window};

    trim_search logic_core (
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

endmodule
