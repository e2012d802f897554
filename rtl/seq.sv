// PD is the only reset: hold it high until VDD has reached 1.62 V.
// State codes fixed (fsm_encoding none): closed = state[1] and sel_l never change at the
// same edge, so one input of the pair decode moves at a time; RDY (11) leaves only to BREAK
// (00), so READY cannot pulse on a state change.

module seq #(
    parameter int N_BIAS  = 26,  // >= 2
    parameter int N_READY = 24   // >= 1
) (
    input  logic CLK,
    input  logic PD,
    input  logic SEL0,
    input  logic SEL1,
    output logic ENF0,
    output logic ENF1,
    output logic ENF2,
    output logic ENF3,
    output logic ENS0,
    output logic ENS1,
    output logic ENS2,
    output logic ENS3,
    output logic ENL,
    output logic ENA,
    output logic READY
);

    localparam int CMAX = (N_BIAS - 1 > N_READY) ? N_BIAS - 1 : N_READY;
    localparam int CW   = (CMAX > 1) ? $clog2(CMAX) : 1;

    localparam logic [1:0] BREAK = 2'b00;
    localparam logic [1:0] BIAS  = 2'b01;
    localparam logic [1:0] CONN  = 2'b10;
    localparam logic [1:0] RDY   = 2'b11;

    // clock entry, held off by PD
    logic clk_pd;
    sky130_fd_sc_hd__and2b_1 u_clkin (.A_N(PD), .B(CLK), .X(clk_pd));

    // reset synchroniser
    logic [1:0] rst_q;
    always_ff @(posedge clk_pd or posedge PD)
        if (PD) rst_q <= 2'b00;
        else    rst_q <= {rst_q[0], 1'b1};
    logic rst_n;
    assign rst_n = rst_q[1];

    // SEL synchroniser
    logic [1:0] sel_m, sel_s;
    always_ff @(posedge clk_pd or negedge rst_n)
        if (!rst_n) begin
            sel_m <= 2'b00;
            sel_s <= 2'b00;
        end else begin
            sel_m <= {SEL1, SEL0};
            sel_s <= sel_m;
        end

    // gated: state, latched SEL, counter, L
    (* fsm_encoding = "none" *) logic [1:0] state;
    logic [1:0]    sel_l;
    logic [CW-1:0] cnt;
    logic          l_open;

    logic differ;
    assign differ = (sel_s != sel_l);

    logic gate_open, clk_run;
    assign gate_open = (state != RDY) | differ;
    sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk_pd), .GATE(gate_open), .GCLK(clk_run));

    always_ff @(posedge clk_run or negedge rst_n)
        if (!rst_n) begin
            state  <= BIAS;
            sel_l  <= 2'b00;
            cnt    <= '0;
            l_open <= 1'b0;
        end else begin
            // L opens one edge after the pair has closed, and closes at the edge that opens it
            l_open <= state[1] & ~differ;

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

    // outputs
    // L is closed in reset, the level it keeps through BIAS, so ENL does not move when PD
    // is released and needs no clock edge in power-down.
    logic       closed;
    logic [3:0] pair;
    assign closed = state[1];
    always_comb
        for (int n = 0; n < 4; n++) pair[n] = closed & (sel_l == n);

    assign {ENF3, ENF2, ENF1, ENF0} = pair;
    assign {ENS3, ENS2, ENS1, ENS0} = pair;
    assign ENL   = ~l_open;
    assign ENA   = rst_n;
    // READY takes l_open too, so that it never rises before L opens, even at N_READY = 1.
    assign READY = state[1] & state[0] & l_open & ({SEL1, SEL0} == sel_l);

endmodule
