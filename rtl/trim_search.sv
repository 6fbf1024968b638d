`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       ramp_go,
    input  logic       check,
    input  logic       cmp,
    input  logic [6:0] fuse_code,
    input  logic       fuse_valid,
    output logic       ramp_rst,
    output logic       sense,
    output logic       strobe,
    output logic [6:0] code,
    output logic       done,
    output logic       range_error,
    output logic       check_pass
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

    // power-up wait
    // requests are dropped for 512 clocks after the synchronised release, because the iref line,
    // held back by the long bit-0 stack of the DAC, settles within a small fraction of a step only
    // about 50 us after iref appears
    logic [8:0] settle_count;
    logic       settled;

    assign settled = &settle_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
        end else if (reset_sync && !settled) begin
            settle_count <= settle_count + 9'd1;
        end
    end

    // request edges
    // the synchronisers reset high, so that a request held high through reset starts nothing
    logic [2:0] trim_pipe, go_pipe, check_pipe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_pipe  <= 3'b111;
            go_pipe    <= 3'b111;
            check_pipe <= 3'b111;
        end else begin
            trim_pipe  <= {trim_pipe[1:0], trim};
            go_pipe    <= {go_pipe[1:0], ramp_go};
            check_pipe <= {check_pipe[1:0], check};
        end
    end

    logic trim_edge, go_edge, check_edge;
    assign trim_edge  = settled & trim_pipe[1] & ~trim_pipe[2];
    assign go_edge    = settled & go_pipe[1] & ~go_pipe[2];
    assign check_edge = settled & check_pipe[1] & ~check_pipe[2];

    // sequencer, search and check
    logic       running, searching, checking, pending, decision, fuse_load;
    logic       check_second, check_low;
    logic [5:0] count;
    logic [6:0] trial;
    logic [6:0] code_next;
    logic [6:0] held_code, check_below, check_above;
    logic       check_inside;

    always_comb begin
        code_next = decision ? (code & ~trial) : code;
        code_next = code_next | (trial >> 1);
    end

    // trial codes saturate at the ends, where the check fails anyway
    assign check_below  = (code == 7'd0) ? 7'd0 : code - 7'd1;
    assign check_above  = (held_code >= 7'd125) ? 7'd127 : held_code + 7'd2;
    assign check_inside = (held_code != 7'd0) && (held_code < 7'd126);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            searching    <= 1'b0;
            checking     <= 1'b0;
            pending      <= 1'b0;
            decision     <= 1'b0;
            fuse_load    <= 1'b1;
            check_second <= 1'b0;
            check_low    <= 1'b0;
            count        <= '0;
            trial        <= '0;
            code         <= CODE_MID;
            held_code    <= CODE_MID;
            done         <= 1'b0;
            range_error  <= 1'b0;
            check_pass   <= 1'b0;
            ramp_rst     <= 1'b1;
            sense        <= 1'b0;
            strobe       <= 1'b0;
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
                check_pass  <= 1'b0;
            end else if (check_edge) begin
                // idle holds the ramp in reset, so the first trial code goes out at once
                running      <= 1'b1;
                checking     <= 1'b1;
                check_second <= 1'b0;
                count        <= '0;
                held_code    <= code;
                code         <= check_below;
                done         <= 1'b0;
                range_error  <= 1'b0;
                check_pass   <= 1'b0;
            end else if (go_edge) begin
                running <= 1'b1;
                count   <= '0;
            end
        end else begin
            count <= (count == CYCLE_LAST) ? '0 : count + 6'd1;

            if (count == WINDOW_FIRST - 1) ramp_rst <= 1'b0;

            // imaging ramps keep the sense gate open and the latch idle, so their top codes stay straight
            if ((searching || checking) && count == SENSE_FIRST - 1) sense <= 1'b1;
            if ((searching || checking) && count == CYCLE_LAST - 1) strobe <= 1'b1;

            if (count == CYCLE_LAST) begin
                strobe   <= 1'b0;
                sense    <= 1'b0;
                ramp_rst <= 1'b1;
                decision <= cmp;
                pending  <= searching || checking;
                if (!searching && !checking) running <= 1'b0;
            end

            // the code moves one clock into the reset phase, never on the edge that raises ramp_rst
            if (count == 0 && pending && searching) begin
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

            if (count == 0 && pending && checking) begin
                pending <= 1'b0;
                if (!check_second) begin
                    check_second <= 1'b1;
                    check_low    <= !decision;
                    code         <= check_above;
                end else begin
                    running    <= 1'b0;
                    checking   <= 1'b0;
                    code       <= held_code;
                    done       <= 1'b1;
                    check_pass <= check_low && decision && check_inside;
                end
            end
        end
    end

endmodule
