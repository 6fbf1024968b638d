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
    input  logic [1:0] gain_select,
    input  logic       cds_go,
    output logic       ramp_rst,
    output logic       sense,
    output logic       strobe,
    output logic [6:0] code,
    output logic       done,
    output logic       range_error,
    output logic       check_pass,
    output logic [1:0] gain,
    output logic       window
);

    localparam int unsigned CYCLE_LAST   = 55;
    localparam int unsigned WINDOW_FIRST = 5;
    localparam int unsigned SENSE_FIRST  = 53;
    localparam int unsigned SHORT_LENGTH = 8;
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

    // gain request, synchronised
    logic [1:0] gain_meta, gain_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_meta <= 2'd0;
            gain_sync <= 2'd0;
        end else begin
            gain_meta <= gain_select;
            gain_sync <= gain_meta;
        end
    end

    // request edges
    // the synchronisers reset high, so that a request held high through reset starts nothing
    logic [2:0] trim_pipe, go_pipe, check_pipe, cds_pipe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_pipe  <= 3'b111;
            go_pipe    <= 3'b111;
            check_pipe <= 3'b111;
            cds_pipe   <= 3'b111;
        end else begin
            trim_pipe  <= {trim_pipe[1:0], trim};
            go_pipe    <= {go_pipe[1:0], ramp_go};
            check_pipe <= {check_pipe[1:0], check};
            cds_pipe   <= {cds_pipe[1:0], cds_go};
        end
    end

    logic trim_edge, go_edge, check_edge, cds_edge;
    assign trim_edge  = settled & trim_pipe[1] & ~trim_pipe[2];
    assign go_edge    = settled & go_pipe[1] & ~go_pipe[2];
    assign check_edge = settled & check_pipe[1] & ~check_pipe[2];
    assign cds_edge   = settled & cds_pipe[1] & ~cds_pipe[2];

    // sequencer, search and check
    // priority on one edge: fuse load, trim, check, ramp_go, cds_go
    logic       running, searching, checking, pending, decision, fuse_load, short_ramp;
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
            short_ramp   <= 1'b0;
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
            gain         <= 2'd0;
            window       <= 1'b0;
        end else if (!reset_sync) begin
            fuse_load <= 1'b1;
        end else if (!running) begin
            fuse_load <= 1'b0;

            // idle holds the ramp in reset, so the gain follows the request there and the mirror
            // has settled by the next ramp; switched at acceptance it left the first ramp 0.6 % steep
            gain <= gain_sync;

            if (fuse_load && fuse_valid) begin
                code <= fuse_code;
            end else if (trim_edge) begin
                // search and check ramps run at x1, since at x4 a search ramp ends far below vref
                running     <= 1'b1;
                searching   <= 1'b1;
                count       <= '0;
                trial       <= CODE_MID;
                code        <= CODE_MID;
                done        <= 1'b0;
                range_error <= 1'b0;
                check_pass  <= 1'b0;
                gain        <= 2'd0;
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
                gain         <= 2'd0;
            end else if (go_edge) begin
                // the gain at acceptance holds to the end, so both ramps of a CDS pair share it
                running <= 1'b1;
                count   <= '0;
            end else if (cds_edge) begin
                running    <= 1'b1;
                short_ramp <= 1'b1;
                count      <= '0;
            end
        end else begin
            count <= (count == CYCLE_LAST) ? '0 : count + 6'd1;

            if (count == WINDOW_FIRST - 1) ramp_rst <= 1'b0;

            // counting window of imaging and CDS ramps
            if (!searching && !checking && count == WINDOW_FIRST - 1) window <= 1'b1;
            if (count == CYCLE_LAST - 1) window <= 1'b0;

            // reset-phase ramp of a CDS pair, then a second reset and the full ramp
            if (short_ramp && count == WINDOW_FIRST - 1 + SHORT_LENGTH) begin
                short_ramp <= 1'b0;
                count      <= '0;
                ramp_rst   <= 1'b1;
                window     <= 1'b0;
            end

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
