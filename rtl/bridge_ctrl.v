// ----------------------------------------------------------------------------
// bridge_ctrl.v    H-bridge sequencer and thermometer decoder
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bridge_ctrl (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire [4:0]  code,
    input  wire [7:0]  phase_len,
    input  wire [7:0]  gap_len,
    input  wire [7:0]  discharge_len,
    output reg         pa,
    output reg         pb,
    output reg         na,
    output reg         nb,
    output reg         dump,
    output reg  [30:0] therm,
    output wire        busy
);

    // ========================================================================
    // States
    // ========================================================================

    localparam [2:0] IDLE      = 3'd0,
                     ANODIC    = 3'd1,
                     GAP       = 3'd2,
                     CATHODIC  = 3'd3,
                     DISCHARGE = 3'd4;

    reg [2:0] state;
    reg [7:0] count;

    // held for the whole round
    reg [4:0] code_q;
    reg [7:0] phase_q;
    reg [7:0] gap_q;
    reg [7:0] discharge_q;

    // ========================================================================
    // Decoding
    // ========================================================================

    function [30:0] thermometer;
        input [4:0] value;
        integer index;
        begin
            for (index = 0; index < 31; index = index + 1)
                thermometer[index] = (index < value);
        end
    endfunction

    // a length of zero counts as one cycle
    function [7:0] last;
        input [7:0] length;
        begin
            last = (length == 8'd0) ? 8'd0 : length - 8'd1;
        end
    endfunction

    // ========================================================================
    // Transitions and their outputs
    // ========================================================================

    // Each edge's switch settings belong to the transition it takes, from the
    // state and inputs before the edge. They are registered, so the level
    // shifters see one change per edge and no decoding glitch.
    reg [2:0]  state_next;
    reg [7:0]  count_next;
    reg [4:0]  code_next;
    reg        pa_next, pb_next, na_next, nb_next, dump_next;

    always @(*) begin
        state_next = state;
        count_next = count + 8'd1;
        code_next  = code_q;
        pa_next    = 1'b0;
        pb_next    = 1'b0;
        na_next    = 1'b0;
        nb_next    = 1'b0;
        dump_next  = 1'b1;

        case (state)
            IDLE: begin
                count_next = 8'd0;
                code_next  = code;
                if (start) begin
                    // first anodic cycle: the pair closes with DUMP still on
                    state_next = ANODIC;
                    pa_next    = 1'b1;
                    nb_next    = 1'b1;
                end
            end

            ANODIC: begin
                if (count == last(phase_q)) begin
                    state_next = GAP;
                    count_next = 8'd0;
                end else begin
                    pa_next   = 1'b1;
                    nb_next   = 1'b1;
                    dump_next = (count + 8'd1 == last(phase_q));
                end
            end

            GAP: begin
                if (count == last(gap_q)) begin
                    state_next = CATHODIC;
                    count_next = 8'd0;
                    pb_next    = 1'b1;
                    na_next    = 1'b1;
                end
            end

            CATHODIC: begin
                if (count == last(phase_q)) begin
                    // the bridge opens whole for one cycle before NA and NB
                    state_next = (discharge_q == 8'd0) ? IDLE : DISCHARGE;
                    count_next = 8'd0;
                end else begin
                    pb_next   = 1'b1;
                    na_next   = 1'b1;
                    dump_next = (count + 8'd1 == last(phase_q));
                end
            end

            DISCHARGE: begin
                // cycle 0 is the break after the cathodic pair
                if (count == discharge_q) begin
                    state_next = IDLE;
                    count_next = 8'd0;
                end else begin
                    na_next = 1'b1;
                    nb_next = 1'b1;
                end
            end

            default: begin
                state_next = IDLE;
                count_next = 8'd0;
            end
        endcase
    end

    // ========================================================================
    // Registers
    // ========================================================================

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= 8'd0;
            code_q      <= 5'd0;
            phase_q     <= 8'd0;
            gap_q       <= 8'd0;
            discharge_q <= 8'd0;
            pa          <= 1'b0;
            pb          <= 1'b0;
            na          <= 1'b0;
            nb          <= 1'b0;
            dump        <= 1'b1;
            therm       <= 31'd0;
        end else begin
            state <= state_next;
            count <= count_next;
            code_q <= code_next;
            if (state == IDLE) begin
                phase_q     <= phase_len;
                gap_q       <= gap_len;
                discharge_q <= discharge_len;
            end
            pa    <= pa_next;
            pb    <= pb_next;
            na    <= na_next;
            nb    <= nb_next;
            dump  <= dump_next;
            therm <= thermometer(code_next);
        end
    end

    assign busy = (state != IDLE);

endmodule
