`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       ramp_go,
    input  logic       cmp,
    input  logic [6:0] fuse_code,
    input  logic       fuse_valid,
    output logic       ramp_rst,
    output logic       sense,
    output logic       strobe,
    output logic [6:0] code,
    output logic       done,
    output logic       range_error
);

    localparam int unsigned CYCLE_LAST   = 55;
    localparam int unsigned WINDOW_FIRST = 5;
    localparam int unsigned SENSE_FIRST  = 53;
    localparam logic [6:0]  CODE_MID     = 7'd64;

    // reset release
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // request edges
    // The synchronisers reset high, so that a request held high through reset starts nothing.
    logic [2:0] trim_pipe, go_pipe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_pipe <= 3'b111;
            go_pipe   <= 3'b111;
        end else begin
            trim_pipe <= {trim_pipe[1:0], trim};
            go_pipe   <= {go_pipe[1:0], ramp_go};
        end
    end

    logic trim_edge, go_edge;
    assign trim_edge = trim_pipe[1] & ~trim_pipe[2];
    assign go_edge   = go_pipe[1] & ~go_pipe[2];

    // sequencer and search
    logic       running, searching, pending, decision, fuse_load;
    logic [5:0] count;
    logic [6:0] trial;
    logic [6:0] code_next;

    always_comb begin
        code_next = decision ? (code & ~trial) : code;
        code_next = code_next | (trial >> 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            searching   <= 1'b0;
            pending     <= 1'b0;
            decision    <= 1'b0;
            fuse_load   <= 1'b1;
            count       <= '0;
            trial       <= '0;
            code        <= CODE_MID;
            done        <= 1'b0;
            range_error <= 1'b0;
            ramp_rst    <= 1'b1;
            sense       <= 1'b0;
            strobe      <= 1'b0;
        end else if (!reset_sync) begin
            fuse_load <= 1'b1;
        end else if (!running) begin
            fuse_load <= 1'b0;
            if (fuse_load && fuse_valid) begin
                code <= fuse_code;
            end else if (trim_edge) begin
                running     <= 1'b1;
                searching   <= 1'b1;
                count       <= '0;
                trial       <= CODE_MID;
                code        <= CODE_MID;
                done        <= 1'b0;
                range_error <= 1'b0;
            end else if (go_edge) begin
                running <= 1'b1;
                count   <= '0;
            end
        end else begin
            count <= (count == CYCLE_LAST) ? '0 : count + 6'd1;

            if (count == WINDOW_FIRST - 1) ramp_rst <= 1'b0;

            // imaging ramps keep the sense gate open and the latch idle, so their top codes stay straight
            if (searching && count == SENSE_FIRST - 1) sense <= 1'b1;
            if (searching && count == CYCLE_LAST - 1) strobe <= 1'b1;

            if (count == CYCLE_LAST) begin
                strobe   <= 1'b0;
                sense    <= 1'b0;
                ramp_rst <= 1'b1;
                decision <= cmp;
                pending  <= searching;
                if (!searching) running <= 1'b0;
            end

            // The code moves one clock into the reset phase, never on the edge that raises ramp_rst.
            if (count == 0 && pending) begin
                pending <= 1'b0;
                code    <= code_next;
                trial   <= trial >> 1;
                if (trial[0]) begin
                    running     <= 1'b0;
                    searching   <= 1'b0;
                    done        <= 1'b1;
                    range_error <= (code_next == 7'd0) || (code_next == 7'd127);
                end
            end
        end
    end

endmodule
