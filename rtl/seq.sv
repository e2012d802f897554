// seq -- wake-up sequencer of pin_conveyor.
//
// Ports: CLK PD SEL0 SEL1 EN0 EN1 EN2 EN3 ENA READY (the SPICE subcircuit adds VDD VSS).
//
// Power-up: PD is the only reset. PD must be held high until VDD has reached 1.62 V;
// the flops have no power-on reset of their own.
//
// PD high = power-down, asynchronous: ENA = 0, EN0..EN3 = 0, READY = 0, and no clock
// edge reaches any flop, because CLK enters through one static kit gate (and2b, CLK on
// its non-inverted input, PD on the inverted one) whose output PD holds low.
//
// Clocking. clk_pd (CLK gated by PD) clocks the reset synchroniser and the SEL
// synchroniser. A kit clock gate (dlclkp) derives clk_run from it for the state, the
// latched SEL and the counter; it is open while the sequencer is not ready or while the
// synchronised SEL differs from the latched one, so once READY is high only the six
// synchroniser flops toggle.
//
// Sequence (cycles of CLK, 100 ns at 10 MHz), E0 = the edge that releases the reset:
//   E0                   ENA rises, the mux is open (all EN low), the bias starts.
//   E0 + N_BIAS          EN[SEL] closes (the last cycle before it is a one-cycle break).
//   E0 + N_BIAS + N_READY READY rises and the clock gate closes.
// A SEL change: READY falls at once (combinationally, while the SEL pins differ from the
// latched SEL); when the synchronised SEL differs from the latched one, all EN fall at
// the next edge, the latched SEL takes the new value an edge later (EN stays open for at
// least two cycles, break before make), the new EN rises when the synchronised SEL has
// held still for an edge, and READY returns N_READY cycles after that. A SEL that moves
// again meanwhile (or whose bits are captured a cycle apart) restarts the break, so
// the sequencer always ends on the final SEL. During the bias count the mux is open
// anyway: a SEL change there only updates the latched SEL and the count runs on.
//
// Flops: 2 reset synchroniser + 4 SEL synchroniser + 2 latched SEL + 2 state
// + counter (5 bits for the default counts) = 15.
//
// State encoding (kept by the synthesis script, which does not re-encode FSMs):
//   BREAK 2'b00, BIAS 2'b01, CONN 2'b10, RDY 2'b11.
// closed = state[1] drives the EN decode; the latched SEL changes only while closed is
// low, and closed changes only while the latched SEL holds, so one input of the EN decode
// moves at a time. READY needs both state bits high; the only transition out of RDY
// (to BREAK) takes both low, so READY cannot pulse on a state change.

module seq #(
    parameter int N_BIAS  = 26,  // ENA to EN closing, cycles (>= 2): bias start and conveyor settle
    parameter int N_READY = 20   // EN closing to READY, cycles (>= 1): connect and Z settle
) (
    input  logic CLK,
    input  logic PD,
    input  logic SEL0,
    input  logic SEL1,
    output logic EN0,
    output logic EN1,
    output logic EN2,
    output logic EN3,
    output logic ENA,
    output logic READY
);

    // Counter width: holds N_BIAS - 2 and N_READY - 1.
    localparam int CMAX = (N_BIAS - 1 > N_READY) ? N_BIAS - 1 : N_READY;
    localparam int CW   = (CMAX > 1) ? $clog2(CMAX) : 1;

    localparam logic [1:0] BREAK = 2'b00;
    localparam logic [1:0] BIAS  = 2'b01;
    localparam logic [1:0] CONN  = 2'b10;
    localparam logic [1:0] RDY   = 2'b11;

    // ---- Clock entry: the one static gate that PD holds off ----
    logic clk_pd;
    sky130_fd_sc_hd__and2b_1 u_clkin (.A_N(PD), .B(CLK), .X(clk_pd));

    // ---- Reset synchroniser: PD asserts at once, releases on the second edge ----
    logic [1:0] rst_q;
    always_ff @(posedge clk_pd or posedge PD)
        if (PD) rst_q <= 2'b00;
        else    rst_q <= {rst_q[0], 1'b1};
    logic rst_n;
    assign rst_n = rst_q[1];

    // ---- SEL synchroniser, two flops a bit ----
    logic [1:0] sel_m, sel_s;
    always_ff @(posedge clk_pd or negedge rst_n)
        if (!rst_n) begin
            sel_m <= 2'b00;
            sel_s <= 2'b00;
        end else begin
            sel_m <= {SEL1, SEL0};
            sel_s <= sel_m;
        end

    // ---- Gated part: state, latched SEL, counter ----
    (* fsm_encoding = "none" *) logic [1:0] state;
    logic [1:0]    sel_l;
    logic [CW-1:0] cnt;

    logic differ;
    assign differ = (sel_s != sel_l);

    logic gate_open, clk_run;
    assign gate_open = (state != RDY) | differ;
    sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk_pd), .GATE(gate_open), .GCLK(clk_run));

    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) begin
            state <= BIAS;
            sel_l <= 2'b00;
            cnt   <= '0;
        end else begin
            case (state)
                BIAS: begin
                    if (differ) sel_l <= sel_s;
                    if (cnt == CW'(N_BIAS - 2)) begin
                        state <= BREAK;
                        cnt   <= '0;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                BREAK: begin
                    cnt <= '0;
                    if (differ) sel_l <= sel_s;
                    else        state <= CONN;
                end
                CONN: begin
                    if (differ) begin
                        state <= BREAK;
                        cnt   <= '0;
                    end else if (cnt == CW'(N_READY - 1)) begin
                        state <= RDY;
                    end else begin
                        cnt <= cnt + 1'b1;
                    end
                end
                default: begin  // RDY
                    if (differ) begin
                        state <= BREAK;
                        cnt   <= '0;
                    end
                end
            endcase
        end

    // ---- Outputs ----
    logic closed;
    assign closed = state[1];
    assign ENA    = rst_n;
    assign EN0    = closed & (sel_l == 2'd0);
    assign EN1    = closed & (sel_l == 2'd1);
    assign EN2    = closed & (sel_l == 2'd2);
    assign EN3    = closed & (sel_l == 2'd3);
    // Forced low at once while the SEL pins differ from the latched SEL.
    assign READY  = state[1] & state[0] & ({SEL1, SEL0} == sel_l);

endmodule
