// ----------------------------------------------------------------------------
// bridge_ctrl_tb.v    bridge_ctrl against a round timeline model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bridge_ctrl_tb;

    localparam PERIOD   = 1000;         // ns, 1 MHz
    localparam WATCHDOG = 20_000_000;   // ns
    localparam SHOWN    = 10;           // mismatch lines printed

    reg        clk           = 1'b0;
    reg        rst_n         = 1'b0;
    reg        start         = 1'b0;
    reg  [4:0] code          = 5'd0;
    reg  [7:0] phase_len     = 8'd0;
    reg  [7:0] gap_len       = 8'd0;
    reg  [7:0] discharge_len = 8'd0;

    wire        pa, pb, na, nb, dump, busy;
    wire [30:0] therm;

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

    always #(PERIOD / 2) clk = ~clk;

    // ========================================================================
    // Round timeline model
    // ========================================================================

    // Cycle 1 of a round is the first one with the anodic pair closed. The
    // lengths and the code are taken at the edge that starts the round.
    reg        model_busy      = 1'b0;
    reg  [4:0] model_code      = 5'd0;
    integer    model_cycle     = 0;
    integer    model_phase     = 1;
    integer    model_gap       = 1;
    integer    model_discharge = 0;
    integer    model_last;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_busy  <= 1'b0;
            model_code  <= 5'd0;
            model_cycle <= 0;
        end else if (!model_busy) begin
            model_code <= code;
            if (start) begin
                model_busy      <= 1'b1;
                model_cycle     <= 1;
                model_phase     <= (phase_len == 0) ? 1 : phase_len;
                model_gap       <= (gap_len == 0) ? 1 : gap_len;
                model_discharge <= discharge_len;
            end
        end else if (model_cycle == model_last) begin
            model_busy  <= 1'b0;
            model_cycle <= 0;
        end else begin
            model_cycle <= model_cycle + 1;
        end

    // phase boundaries, as cycle numbers of the round
    integer cathodic_first, cathodic_last;

    reg        expect_pa, expect_pb, expect_na, expect_nb, expect_dump;
    reg [30:0] expect_therm;
    reg        anodic, cathodic, discharging;

    always @(*) begin
        cathodic_first = model_phase + model_gap + 1;
        cathodic_last  = 2 * model_phase + model_gap;
        model_last     = cathodic_last + ((model_discharge == 0) ? 0 : model_discharge + 1);

        anodic      = model_busy && model_cycle <= model_phase;
        cathodic    = model_busy && model_cycle >= cathodic_first && model_cycle <= cathodic_last;
        discharging = model_busy && model_cycle > cathodic_last + 1;

        expect_pa    = anodic;
        expect_pb    = cathodic;
        expect_na    = cathodic || discharging;
        expect_nb    = anodic || discharging;
        expect_dump  = !((anodic && model_cycle != 1 && model_cycle != model_phase) ||
                         (cathodic && model_cycle != cathodic_first && model_cycle != cathodic_last));
        expect_therm = 31'h7fff_ffff >> (31 - model_code);
    end

    // ========================================================================
    // Cycle check
    // ========================================================================

    integer errors = 0;

    task mismatch;
        input [8*64-1:0] what;
        begin
            errors = errors + 1;
            if (errors <= SHOWN)
                $display("  %0d ns: %0s (pa pb na nb dump %b%b%b%b%b, expected %b%b%b%b%b, therm %h/%h)",
                         $time, what, pa, pb, na, nb, dump,
                         expect_pa, expect_pb, expect_na, expect_nb, expect_dump,
                         therm, expect_therm);
        end
    endtask

    always @(negedge clk) begin
        if ({pa, pb, na, nb, dump} !== {expect_pa, expect_pb, expect_na, expect_nb, expect_dump})
            mismatch("switches");
        if (therm !== expect_therm)
            mismatch("therm");
        if (busy !== model_busy)
            mismatch("busy");
    end

    // ========================================================================
    // Round measurements
    // ========================================================================

    // A round is counted from the first PA cycle to the last PB cycle, and
    // its counts are kept when busy falls.
    integer    anodic_cycles, gap_cycles, cathodic_cycles, discharge_cycles;
    integer    round_anodic, round_gap, round_cathodic, round_discharge;
    integer    busy_cycles, rounds;
    reg        in_round, busy_last, therm_moved;
    reg [30:0] round_therm;

    task clear_running;
        begin
            anodic_cycles    = 0;
            gap_cycles       = 0;
            cathodic_cycles  = 0;
            discharge_cycles = 0;
            in_round         = 1'b0;
        end
    endtask

    task clear_counts;
        begin
            clear_running;
            round_anodic    = -1;
            round_gap       = -1;
            round_cathodic  = -1;
            round_discharge = -1;
            busy_cycles     = 0;
            rounds          = 0;
            busy_last       = 1'b0;
            therm_moved     = 1'b0;
        end
    endtask

    always @(negedge clk)
        if (!rst_n) begin
            clear_running;
            busy_last = 1'b0;
        end else begin
            if (in_round && cathodic_cycles > 0 && !pb)
                in_round = 1'b0;
            if (pa && !in_round) begin
                rounds      = rounds + 1;
                in_round    = 1'b1;
                round_therm = therm;
            end

            if (in_round && therm !== round_therm)
                therm_moved = 1'b1;
            if (busy)
                busy_cycles = busy_cycles + 1;
            if (pa)
                anodic_cycles = anodic_cycles + 1;
            if (in_round && !pa && !pb)
                gap_cycles = gap_cycles + 1;
            if (pb)
                cathodic_cycles = cathodic_cycles + 1;
            if (na && nb)
                discharge_cycles = discharge_cycles + 1;

            if (busy_last && !busy) begin
                round_anodic    = anodic_cycles;
                round_gap       = gap_cycles;
                round_cathodic  = cathodic_cycles;
                round_discharge = discharge_cycles;
                clear_running;
            end
            busy_last = busy;
        end

    // ========================================================================
    // Stimulus
    // ========================================================================

    integer case_errors;
    reg     case_failed;

    task begin_case;
        begin
            case_errors = errors;
            case_failed = 1'b0;
            clear_counts;
        end
    endtask

    task require;
        input condition;
        begin
            if (!condition)
                case_failed = 1'b1;
        end
    endtask

    task end_case;
        input [8*48-1:0] name;
        begin
            if (case_failed)
                errors = errors + 1;
            if (errors == case_errors)
                $display("case %0s: pass", name);
            else
                $display("case %0s: FAIL (%0d errors)", name, errors - case_errors);
        end
    endtask

    task idle;
        input integer cycles;
        begin
            repeat (cycles) @(negedge clk);
        end
    endtask

    task set_round;
        input [4:0] round_code;
        input [7:0] phase, gap, discharge;
        begin
            code          = round_code;
            phase_len     = phase;
            gap_len       = gap;
            discharge_len = discharge;
        end
    endtask

    // One start pulse, then the cycles until the bridge is back in IDLE.
    task run_round;
        begin
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            while (busy)
                @(negedge clk);
            idle(2);
        end
    endtask

    task wait_for_gap;
        begin
            while (!(in_round && !pa && !pb))
                @(negedge clk);
        end
    endtask

    // round length of a phase, gap or discharge field
    function integer held;
        input [7:0] length;
        begin
            held = (length == 0) ? 1 : length;
        end
    endfunction

    integer index, bit_index, lengths_index, length;
    reg     decoded;

    initial begin
        // reset
        begin_case;
        start = 1'b1;
        #(3 * PERIOD);
        require(!pa && !pb && !na && !nb && dump && !busy && therm == 31'd0);
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        idle(3);
        require(!pa && !pb && !na && !nb && dump && !busy);
        end_case("reset");

        // reset in the anodic phase
        begin_case;
        set_round(5'd20, 8'd200, 8'd100, 8'd50);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        idle(60);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        require(!pa && !pb && !na && !nb && dump && !busy && therm == 31'd0);
        idle(3);
        require(!pa && !pb && !na && !nb && dump && !busy);
        #(PERIOD / 4);
        rst_n = 1'b1;
        idle(3);
        clear_counts;
        set_round(5'd7, 8'd3, 8'd2, 8'd2);
        run_round;
        require(rounds == 1 && round_anodic == 3 && round_gap == 2 && round_cathodic == 3 &&
                round_discharge == 2);
        end_case("reset in the anodic phase");

        // full rounds
        begin_case;
        set_round(5'd31, 8'd200, 8'd100, 8'd0);
        run_round;
        require(rounds == 1 && round_anodic == 200 && round_gap == 100 && round_cathodic == 200 &&
                round_discharge == 0 && busy_cycles == 500);
        end_case("round 200/100/200, discharge 0");

        begin_case;
        set_round(5'd16, 8'd200, 8'd100, 8'd50);
        run_round;
        require(rounds == 1 && round_anodic == 200 && round_gap == 100 && round_cathodic == 200 &&
                round_discharge == 50 && busy_cycles == 551);
        end_case("round 200/100/200, discharge 50");

        // code and lengths written in the gap
        begin_case;
        set_round(5'd31, 8'd200, 8'd100, 8'd0);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_for_gap;
        idle(10);
        set_round(5'd1, 8'd7, 8'd3, 8'd9);
        require(anodic_cycles == 200);
        while (!pb)
            @(negedge clk);
        while (pb) begin
            require(therm == 31'h7fff_ffff);
            @(negedge clk);
        end
        idle(3);
        require(round_anodic == 200 && round_gap == 100 && round_cathodic == 200 &&
                !therm_moved && busy_cycles == 500);
        require(therm == 31'h0000_0001);
        end_case("code 1 written in the gap of a code 31 round");

        // back-to-back rounds, 15 cycles apart
        begin_case;
        set_round(5'd9, 8'd4, 8'd2, 8'd3);
        @(negedge clk);
        start = 1'b1;
        idle(35);
        start = 1'b0;
        while (busy)
            @(negedge clk);
        idle(2);
        require(rounds == 3);
        end_case("start held high");

        // short and long lengths
        for (lengths_index = 0; lengths_index < 5; lengths_index = lengths_index + 1) begin
            length = (lengths_index == 4) ? 255 : lengths_index;
            begin_case;
            set_round(5'd5, length, length, length);
            run_round;
            require(rounds == 1 && round_anodic == held(length) && round_gap == held(length) &&
                    round_cathodic == held(length) && round_discharge == length &&
                    busy_cycles == 3 * held(length) + ((length == 0) ? 0 : length + 1));
            if (length == 0)
                end_case("lengths 0");
            else if (length == 1)
                end_case("lengths 1");
            else if (length == 2)
                end_case("lengths 2");
            else if (length == 3)
                end_case("lengths 3");
            else
                end_case("lengths 255");
        end

        // every code decoded
        begin_case;
        for (index = 0; index < 32; index = index + 1) begin
            code = index;
            idle(2);
            for (bit_index = 0; bit_index < 31; bit_index = bit_index + 1) begin
                decoded = therm[bit_index];
                require(decoded == (bit_index < index));
            end
        end
        end_case("all 32 codes");

        if (errors == 0)
            $display("TB PASS");
        else
            $display("TB FAIL");
        $finish(0);
    end

    initial begin
        #(WATCHDOG);
        $display("watchdog: the run did not finish in %0d ns", WATCHDOG);
        $display("TB FAIL");
        $finish(0);
    end

endmodule
