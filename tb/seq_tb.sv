// Reference model of the sequence in the datasheet (section Sequencing), with phases and
// edge counts of its own and no clock gate, beside the design under test. Outputs are
// compared 1 ns before each CLK edge and 20 ns after each pin change.
// Prints `failures = N`, `x_outputs = N`, then "seq_tb: end of bench".

`timescale 1ns / 1ps

module seq_tb;

    // Counts of the design under test: rtl/seq.sv's defaults, which the synthesis keeps.
    localparam int N_BIAS     = 26;
    localparam int N_READY    = 24;
    localparam int T_CLK      = 100;   // ns
    localparam int MAX_CYCLES = 3000;  // time-out of the whole bench
    localparam int T_SETTLE   = 10;    // ns, outputs held this long count as settled

    // Driven from X at t = 0 (not initialised in their declarations), so that PD's
    // rise from X to 1 at t = 0 is an edge that an edge-modelled asynchronous reset sees,
    // as the level of a real flop's reset input would act.
    logic CLK, PD, SEL0, SEL1;
    initial begin
        $timeformat(-9, 0, " ns", 0);
        CLK = 1'b0; PD = 1'b1; SEL0 = 1'b0; SEL1 = 1'b0;
    end
    wire  ENF0, ENF1, ENF2, ENF3, ENS0, ENS1, ENS2, ENS3, ENL, ENA, READY;

    seq dut (.CLK(CLK), .PD(PD), .SEL0(SEL0), .SEL1(SEL1),
             .ENF0(ENF0), .ENF1(ENF1), .ENF2(ENF2), .ENF3(ENF3),
             .ENS0(ENS0), .ENS1(ENS1), .ENS2(ENS2), .ENS3(ENS3),
             .ENL(ENL), .ENA(ENA), .READY(READY));

    wire [3:0] enf = {ENF3, ENF2, ENF1, ENF0};
    wire [3:0] ens = {ENS3, ENS2, ENS1, ENS0};

    always #(T_CLK/2) CLK = ~CLK;

    int failures  = 0;
    int x_outputs = 0;
    int cycles    = 0;
    string case_name = "power-up, PD high";

    task automatic fail(input string what);
        failures++;
        if (failures <= 30)
            $display("seq_tb: FAIL at %0t [%s]: %s", $time, case_name, what);
    endtask

    // ---------------- reference model ----------------
    typedef enum int {M_SYNC, M_BIAS, M_BREAK, M_CONN, M_RDY} phase_t;
    phase_t     m_ph = M_SYNC;
    int         m_rel = 0;       // edges seen with PD low (the reset releases at the 2nd: E0)
    int         m_t = 0;         // edges spent in the current phase
    logic [1:0] m_p1 = 0, m_p2 = 0;  // the pins one and two edges ago (the synchroniser)
    logic [1:0] m_sel = 0;       // latched SEL, the channel that closes
    int         cycles_with_pd_low = 0;

    task automatic model_reset();
        m_ph = M_SYNC; m_rel = 0; m_t = 0; m_p1 = 0; m_p2 = 0; m_sel = 0;
    endtask

    always @(posedge PD) model_reset();

    // One CLK edge with PD low. The values before the edge decide, as in flops.
    always @(posedge CLK) if (PD === 1'b0) begin
        logic differ;
        cycles_with_pd_low++;
        if (m_ph == M_SYNC) begin
            m_rel++;
            if (m_rel == 2) begin m_ph = M_BIAS; m_t = 0; end   // E0: ENA rises
        end else begin
            differ = (m_p2 != m_sel);
            case (m_ph)
                M_BIAS: begin                       // the mux stays open; SEL only follows
                    if (differ) m_sel = m_p2;
                    m_t++;
                    if (m_t == N_BIAS - 1) begin m_ph = M_BREAK; m_t = 0; end
                end
                M_BREAK: begin                      // every pair open; close once SEL holds
                    if (differ) m_sel = m_p2;
                    else begin m_ph = M_CONN; m_t = 0; end
                end
                M_CONN: begin
                    if (differ) begin m_ph = M_BREAK; m_t = 0; end
                    else begin
                        m_t++;
                        if (m_t == N_READY) begin m_ph = M_RDY; m_t = 0; end
                    end
                end
                default: if (differ) begin m_ph = M_BREAK; m_t = 0; end   // M_RDY
            endcase
            m_p2 = m_p1;
            m_p1 = {SEL1, SEL0};
        end
    end

    // Expected outputs: {ENF0..3, ENS0..3, ENL, ENA, READY}. L is closed in power-down
    // and opens at the first edge after the pair has closed.
    function automatic logic [10:0] expected();
        logic closed, ena, enl, rdy;
        logic [3:0] en;
        if (PD !== 1'b0) return 11'b00000000_1_0_0;
        ena    = (m_ph != M_SYNC);
        closed = (m_ph == M_CONN) || (m_ph == M_RDY);
        en     = closed ? (4'b0001 << m_sel) : 4'b0;
        enl    = !((m_ph == M_CONN && m_t >= 1) || m_ph == M_RDY);
        rdy    = (m_ph == M_RDY) && ({SEL1, SEL0} == m_sel);   // falls with the pins at once
        return {en[0], en[1], en[2], en[3], en[0], en[1], en[2], en[3], enl, ena, rdy};
    endfunction

    // ---------------- comparison ----------------
    wire [10:0] got = {ENF0, ENF1, ENF2, ENF3, ENS0, ENS1, ENS2, ENS3, ENL, ENA, READY};

    // Relations between the outputs, on settled values.
    task automatic invariants(input string when);
        if (enf !== ens)
            fail($sformatf("%s: ENF3..0 = %b but ENS3..0 = %b", when, enf, ens));
        if (enf === 4'b0 && ENL !== 1'b1)
            fail($sformatf("%s: ENL = %b with no pair closed", when, ENL));
        if (READY === 1'b1 && ENL !== 1'b0)
            fail($sformatf("%s: READY high with ENL = %b", when, ENL));
    endtask

    task automatic check(input string when);
        logic [10:0] e;
        e = expected();
        for (int i = 0; i < 11; i++)
            if (got[i] !== 1'b0 && got[i] !== 1'b1) x_outputs++;
        if (READY === 1'b1 && (enf !== (4'b0001 << {SEL1, SEL0}) ||
                               ens !== (4'b0001 << {SEL1, SEL0})))
            fail($sformatf("%s: READY high with ENF3..0 = %b, ENS3..0 = %b and SEL = %0d",
                           when, enf, ens, {SEL1, SEL0}));
        invariants(when);
        if (got !== e)
            fail($sformatf("%s: ENF0..3 ENS0..3 ENL ENA READY = %b, expected %b (model phase %s, sel %0d)",
                           when, got, e, m_ph.name(), m_sel));
    endtask

    initial begin
        #10 check("PD high from t = 0");
        forever begin
            @(negedge CLK);
            #(T_CLK/2 - 1) check("before the edge");
        end
    end

    // ---------------- invariants on every output event ----------------
    // The switch invariants are evaluated 1 ps after an ENF or ENS event, on the settled
    // values of that time step: the unit-delay netlist can show zero-width orderings
    // inside one time step (two enables high for zero time as PD resets the state),
    // which are not physical. Any pulse of one time unit (1 ns, the kit models' unit
    // delay) or more is seen. Force (0) and sense (1) switches are checked alike.
    time t_all_low[2] = '{0, 0};     // when the last switch of the kind opened
    logic [3:0] en_prev[2] = '{4'b0, 4'b0};
    logic en_event = 1'b0;
    always @(enf or ens) en_event = 1'b1;
    always begin
        logic [3:0] en;
        @(posedge en_event);
        #0.001;
        en_event = 1'b0;
        for (int k = 0; k < 2; k++) begin
            en = k ? ens : enf;
            if ($countones(en) > 1)
                fail($sformatf("two %s high at once: %b", k ? "ENS" : "ENF", en));
            if ((en & ~en_prev[k]) != 0 && PD === 1'b0) begin
                if (en_prev[k] != 0)
                    fail($sformatf("an %s rose while another was high", k ? "ENS" : "ENF"));
                else if ($time - t_all_low[k] < T_CLK)
                    fail($sformatf("break of %0t before an %s rose, less than one cycle",
                                   $time - t_all_low[k], k ? "ENS" : "ENF"));
            end
            if (en == 0 && en_prev[k] != 0) t_all_low[k] = $time;
            en_prev[k] = en;
        end
    end

    // L opens only with a pair closed that has seen a rising CLK edge since it closed
    // (make before break).
    int edges_closed = 0;
    always @(posedge enf[0] or posedge enf[1] or posedge enf[2] or posedge enf[3])
        edges_closed = 0;
    always @(posedge CLK) if (enf !== 4'b0) edges_closed++;
    always @(negedge ENL) begin
        #0.001;
        if (PD === 1'b0 && ENL === 1'b0) begin
            if ($countones(enf) != 1 || ens !== enf)
                fail($sformatf("L opened with ENF3..0 = %b and ENS3..0 = %b", enf, ens));
            else if (edges_closed < 1)
                fail("L opened at the edge that closed the pair");
        end
    end

    // The relations between outputs, once every output has held for T_SETTLE.
    time t_out_event = 0;
    logic out_event = 1'b0;
    always @(got) begin
        t_out_event = $time;
        out_event = 1'b1;
    end
    always begin
        @(posedge out_event);
        #(T_SETTLE);
        while ($time - t_out_event < T_SETTLE) #(T_SETTLE - ($time - t_out_event));
        out_event = 1'b0;
        invariants("settled");
    end

    time t_pd_rise = 0;
    always @(posedge PD) t_pd_rise = $time;
    always @(got) if (PD === 1'b1 && $time - t_pd_rise > 20)
        fail($sformatf("an output moved with PD high: %b", got));

    // ---------------- time-out (a cycle limit) ----------------
    always @(posedge CLK) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            $display("seq_tb: time-out after %0d cycles in case '%s'", cycles, case_name);
            $finish;
        end
    end

    // ---------------- stimulus ----------------
    // Move pins at 70 ns after a rising edge (CLK low), then check 20 ns later.
    task automatic at_low();
        @(posedge CLK); #(T_CLK*7/10);
    endtask
    task automatic set_sel(input logic [1:0] s);
        at_low(); {SEL1, SEL0} = s;
        #20 check("20 ns after a SEL change");
    endtask
    task automatic set_pd(input logic v);
        at_low(); PD = v;
        #20 check("20 ns after a PD change");
    endtask
    task automatic cycles_wait(input int n);
        repeat (n) @(posedge CLK);
    endtask
    // Wake from PD high with the current SEL; wait until READY (model) and a few cycles.
    task automatic wake_to_ready();
        set_pd(1'b0);
        wait (m_ph == M_RDY);
        cycles_wait(3);
        if (READY !== 1'b1) fail("READY not high after the wake-up");
    endtask
    // PD asserted while the model is in phase ph (after a wake-up from PD high).
    task automatic pd_in(input phase_t ph, input int extra);
        case_name = $sformatf("PD asserted in %s", ph.name());
        set_pd(1'b0);
        wait (m_ph == ph);
        cycles_wait(extra);
        set_pd(1'b1);
        cycles_wait(4);
    endtask

    // Timing of the wake-up against the header: ENA at E0, the pair at E0 + N_BIAS, L
    // open one edge later, READY at E0 + N_BIAS + N_READY (counted in edges after PD
    // falls).
    int e_ena = -1, e_en = -1, e_enl = -1, e_rdy = -1;
    int edges_since_release = 0;
    logic timing_on = 0;
    always @(posedge CLK) if (timing_on) begin
        edges_since_release++;
        #T_SETTLE;
        if (e_ena < 0 && ENA === 1'b1) e_ena = edges_since_release;
        if (e_en  < 0 && (|enf) === 1'b1) e_en = edges_since_release;
        if (e_enl < 0 && ENL === 1'b0) e_enl = edges_since_release;
        if (e_rdy < 0 && READY === 1'b1) e_rdy = edges_since_release;
    end

    initial begin
        // 1. Power-up: PD high from t = 0, CLK running, SEL = 00: nothing may move.
        cycles_wait(10);

        // 2. Wake-up from PD high, timed against the header's counts.
        case_name = "wake-up from PD high";
        at_low(); PD = 1'b0; timing_on = 1;
        #20 check("20 ns after PD fell");
        wait (m_ph == M_RDY);
        cycles_wait(3);
        timing_on = 0;
        // E0 is the 2nd edge after the release.
        if (e_ena != 2)                      fail($sformatf("ENA at edge %0d, expected 2", e_ena));
        if (e_en  != 2 + N_BIAS)             fail($sformatf("pair at edge %0d, expected %0d", e_en, 2 + N_BIAS));
        if (e_enl != 3 + N_BIAS)             fail($sformatf("L open at edge %0d, expected %0d", e_enl, 3 + N_BIAS));
        if (e_rdy != 2 + N_BIAS + N_READY)   fail($sformatf("READY at edge %0d, expected %0d", e_rdy, 2 + N_BIAS + N_READY));
        if (ENF0 !== 1'b1 || ENS0 !== 1'b1) fail("pair 0 not closed after the wake-up with SEL = 0");

        // 3. SEL change while READY: 0 -> 2.
        case_name = "SEL change while READY (0 -> 2)";
        set_sel(2'd2);
        cycles_wait(N_READY + 8);
        if (ENF2 !== 1'b1 || ENS2 !== 1'b1 || READY !== 1'b1) fail("not on channel 2 and READY");

        // 4. SEL 01 -> 10 with the bits a cycle apart, both orders.
        case_name = "to SEL 1";
        set_sel(2'd1);
        cycles_wait(N_READY + 8);
        case_name = "SEL 01 -> 10, SEL1 first (11 for a cycle)";
        at_low(); SEL1 = 1'b1; #20 check("SEL1 moved");
        at_low(); SEL0 = 1'b0; #20 check("SEL0 moved");
        cycles_wait(N_READY + 8);
        if (ENF2 !== 1'b1 || ENS2 !== 1'b1 || READY !== 1'b1) fail("did not end on channel 2 with READY");
        case_name = "back to SEL 1";
        set_sel(2'd1);
        cycles_wait(N_READY + 8);
        case_name = "SEL 01 -> 10, SEL0 first (00 for a cycle)";
        at_low(); SEL0 = 1'b0; #20 check("SEL0 moved");
        at_low(); SEL1 = 1'b1; #20 check("SEL1 moved");
        cycles_wait(N_READY + 8);
        if (ENF2 !== 1'b1 || ENS2 !== 1'b1 || READY !== 1'b1) fail("did not end on channel 2 with READY");

        // 5. SEL back and forth faster than the sequence, ending on 3.
        case_name = "SEL back and forth, ends on 3";
        set_sel(2'd3);
        set_sel(2'd2);
        cycles_wait(1);
        set_sel(2'd0);
        set_sel(2'd3);
        cycles_wait(3);
        set_sel(2'd1);
        cycles_wait(N_READY - 3);   // into CONN of channel 1, before READY
        set_sel(2'd3);
        cycles_wait(N_READY + 8);
        if (ENF3 !== 1'b1 || ENS3 !== 1'b1 || READY !== 1'b1) fail("did not end on channel 3 with READY");
        // A SEL pulse shorter than a cycle, between two edges: READY drops while it lasts.
        case_name = "SEL pulse between two edges";
        at_low(); SEL1 = 1'b0; #10 check("SEL pulse"); SEL1 = 1'b1; #5 check("after the pulse");
        cycles_wait(N_READY + 8);
        // A SEL pulse over one edge: a break of one cycle, and the same pair closes again
        // with L held closed until a cycle after that.
        case_name = "SEL pulse over one edge";
        at_low(); SEL0 = 1'b0; #20 check("SEL pulse");
        at_low(); SEL0 = 1'b1; #20 check("after the pulse");
        cycles_wait(N_READY + 8);
        if (ENF3 !== 1'b1 || ENS3 !== 1'b1 || ENL !== 1'b0 || READY !== 1'b1)
            fail("not back on channel 3 with L open and READY");

        // 6. PD asserted in every state.
        case_name = "PD asserted while READY";
        set_pd(1'b1);
        cycles_wait(4);
        set_sel(2'd0);
        case_name = "PD asserted in the reset synchroniser";
        set_pd(1'b0);
        set_pd(1'b1);               // one edge after the release, before E0
        cycles_wait(4);
        pd_in(M_BIAS, 5);
        pd_in(M_BREAK, 0);
        pd_in(M_CONN, 4);
        pd_in(M_RDY, 2);
        // BREAK and CONN of a SEL change, not only of the wake-up
        case_name = "PD asserted in the break of a SEL change";
        wake_to_ready();
        set_sel(2'd1);
        wait (m_ph == M_BREAK);
        set_pd(1'b1);
        cycles_wait(4);
        case_name = "PD asserted in CONN after a SEL change";
        set_sel(2'd0);
        wake_to_ready();
        set_sel(2'd3);
        wait (m_ph == M_CONN);
        cycles_wait(2);
        set_pd(1'b1);
        cycles_wait(4);

        // 7. SEL change during the bias count: the count runs on, EN[3] closes on time.
        case_name = "SEL change during the bias count";
        set_sel(2'd0);
        at_low(); PD = 1'b0; timing_on = 1; e_ena = -1; e_en = -1; e_enl = -1; e_rdy = -1;
        edges_since_release = 0;
        #20 check("20 ns after PD fell");
        cycles_wait(6);
        set_sel(2'd3);
        cycles_wait(5);
        set_sel(2'd1);              // and once more, still in the count
        wait (m_ph == M_RDY);
        cycles_wait(3);
        timing_on = 0;
        if (e_en != 2 + N_BIAS) fail($sformatf("pair at edge %0d, expected %0d", e_en, 2 + N_BIAS));
        if (e_enl != 3 + N_BIAS) fail($sformatf("L open at edge %0d, expected %0d", e_enl, 3 + N_BIAS));
        if (ENF1 !== 1'b1 || ENS1 !== 1'b1 || READY !== 1'b1) fail("not on channel 1 with READY");

        // 8. PD high, CLK running, SEL moving: no output changes.
        case_name = "PD high, CLK running, SEL moving";
        set_pd(1'b1);
        cycles_wait(3);
        set_sel(2'd2);
        cycles_wait(3);
        set_sel(2'd1);
        cycles_wait(10);

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $display("seq_tb: end of bench");
        $finish;
    end

endmodule
