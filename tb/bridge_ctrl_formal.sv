// ----------------------------------------------------------------------------
// bridge_ctrl_formal.sv    bridge_ctrl switching and capture properties
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bridge_ctrl_formal (
    input wire       clk,
    input wire       rst_n,
    input wire       start,
    input wire [4:0] code,
    input wire [7:0] phase_len,
    input wire [7:0] gap_len,
    input wire [7:0] discharge_len
);

    wire        pa, pb, na, nb, dump;
    wire [30:0] therm;
    wire        busy;

    bridge_ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .code          (code),
        .phase_len     (phase_len),
        .gap_len       (gap_len),
        .discharge_len (discharge_len),
        .pa            (pa),
        .pb            (pb),
        .na            (na),
        .nb            (nb),
        .dump          (dump),
        .therm         (therm),
        .busy          (busy)
    );

    reg past_valid = 1'b0;

    always @(posedge clk)
        past_valid <= 1'b1;

    // ========================================================================
    // Reset
    // ========================================================================

    // The asynchronous reset is sampled once a step, and the outputs show
    // its values while it is low.
    always @(*)
        if (!past_valid)
            assume (!rst_n);

    always @(*)
        if (!rst_n)
            reset_open: assert (!pa && !pb && !na && !nb && dump);

    always @(posedge clk)
        if (past_valid && !$past(rst_n))
            reset_release_open: assert (!pa && !pb && !na && !nb && dump);

    // ========================================================================
    // Legs
    // ========================================================================

    always @(*) begin
        leg_a_shoot_through: assert (!(pa && na));
        leg_b_shoot_through: assert (!(pb && nb));
    end

    always @(posedge clk)
        if (past_valid) begin
            leg_a_break_pa: assert (!(pa && $past(na)));
            leg_a_break_na: assert (!(na && $past(pa)));
            leg_b_break_pb: assert (!(pb && $past(nb)));
            leg_b_break_nb: assert (!(nb && $past(pb)));
        end

    // ========================================================================
    // Phase pairs
    // ========================================================================

    always @(*) begin
        pairs_apart:   assert (!(pa && pb));
        anodic_pair:   assert (!pa || (nb && !na));
        cathodic_pair: assert (!pb || (na && !nb));
    end

    // a bottom switch alone belongs to its phase pair
    wire anodic_side   = pa || (nb && !na);
    wire cathodic_side = pb || (na && !nb);

    always @(posedge clk)
        if (past_valid) begin
            pairs_break_anodic:   assert (!($past(anodic_side) && cathodic_side));
            pairs_break_cathodic: assert (!($past(cathodic_side) && anodic_side));
        end

    // The discharge pair (both bottom switches) closes and opens without a
    // top switch, so its edges are left out.
    wire discharge_pair = na && nb;

    always @(posedge clk)
        if (past_valid && !discharge_pair && !$past(discharge_pair)) begin
            anodic_one_edge:   assert ($rose(pa) == $rose(nb) && $fell(pa) == $fell(nb));
            cathodic_one_edge: assert ($rose(pb) == $rose(na) && $fell(pb) == $fell(na));
        end

    // ========================================================================
    // Mirror path
    // ========================================================================

    always @(*)
        mirror_path: assert (pa || pb || dump);

    // A reset opens a closed pair and closes DUMP in the same instant, so
    // these hold outside reset only.
    always @(posedge clk)
        if (past_valid && rst_n) begin
            dump_at_close: assert (!($rose(pa) || $rose(pb)) || dump);
            dump_at_open:  assert (!($fell(pa) || $fell(pb)) || $past(dump));
            dump_opens:    assert (!$fell(dump) || (pa && $past(pa)) || (pb && $past(pb)));
        end

    // ========================================================================
    // Rounds
    // ========================================================================

    // A round runs from the first PA cycle to the last PB cycle. The
    // counters wrap at eight bits like the controller's own count. With a
    // ninth bit, equal counts also need a bound on that count, and abc pdr
    // leaves the proof undecided after ten minutes.
    reg  [7:0] phase_held        = 8'd0;
    reg  [7:0] anodic_cycles     = 8'd0;
    reg  [7:0] cathodic_cycles   = 8'd0;
    reg        awaiting_cathodic = 1'b0;
    reg        was_in_round      = 1'b0;
    wire [7:0] phase_cycles      = (phase_held == 8'd0) ? 8'd1 : phase_held;
    wire       in_round          = rst_n && (pa || pb || awaiting_cathodic);
    wire       round_start       = in_round && !was_in_round;
    wire       round_end         = rst_n && was_in_round && !in_round;

    always @(posedge clk)
        if (!rst_n) begin
            phase_held        <= 8'd0;
            anodic_cycles     <= 8'd0;
            cathodic_cycles   <= 8'd0;
            awaiting_cathodic <= 1'b0;
            was_in_round      <= 1'b0;
        end else begin
            if (!busy)
                phase_held <= phase_len;

            anodic_cycles     <= in_round ? anodic_cycles + pa : 8'd0;
            cathodic_cycles   <= in_round ? cathodic_cycles + pb : 8'd0;
            awaiting_cathodic <= (awaiting_cathodic || pa) && !pb;
            was_in_round      <= in_round;
        end

    always @(posedge clk)
        if (past_valid && rst_n) begin
            if ($past(in_round) && in_round)
                code_held: assert (therm == $past(therm));
            if ($fell(pa))
                anodic_length: assert (anodic_cycles == phase_cycles);
            if (round_end) begin
                cathodic_length: assert (cathodic_cycles == phase_cycles);
                charge_balanced: assert (anodic_cycles == cathodic_cycles);
            end
        end

    // ========================================================================
    // Reachability
    // ========================================================================

    // phases seen since the round started: anodic, gap, cathodic, discharge
    reg [3:0] seen = 4'd0;

    always @(posedge clk)
        if (!rst_n)
            seen <= 4'd0;
        else if (round_start)
            seen <= 4'b0001;
        else
            seen <= seen | {discharge_pair, pb, awaiting_cathodic && !pa && !pb, pa};

    always @(posedge clk)
        if (past_valid && rst_n) begin
            cover_idle:      cover (!busy && $past(busy));
            cover_anodic:    cover (pa && nb && !dump);
            cover_gap:       cover (awaiting_cathodic && !pa && !pb);
            cover_cathodic:  cover (pb && na && !dump);
            cover_discharge: cover (discharge_pair && busy);
            cover_round:     cover (!busy && $past(busy) && seen == 4'b1111);
        end

endmodule
