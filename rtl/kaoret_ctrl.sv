// Kaoret controller

module kaoret_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic        sleep,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        ready,
    output logic        access,
    output logic        we_q,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        footer_en,
    output logic        kick
);

    // Gray-coded, so that each step flips one bit and the decoded outputs never glitch
    typedef enum logic [1:0] {
        AWAKE       = 2'b00,
        ASLEEP      = 2'b01,
        WAKE_FIRST  = 2'b11,
        WAKE_SECOND = 2'b10
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    logic   accept;
    logic   write_accept;
    logic   data_clk;
    logic   state_busy;
    logic   state_clk;

    // An access accepted with sleep high still completes, and sleep waits for an edge with cs low.
    assign accept = ready & cs;
    assign write_accept = accept & we;

    // Register the access
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            access <= 1'b0;
            we_q   <= 1'b0;
            addr_q <= 4'd0;
        end else begin
            access <= accept;
            if (accept) begin
                we_q   <= we;
                addr_q <= addr;
            end
        end
    end

    // Gate the data clock to writes
    // The latch opens while clk is low, so ready, cs and we must settle before the rising edge.
    sky130_fd_sc_hd__dlclkp_1 data_gate (
        .CLK (clk),
        .GATE(write_accept),
        .GCLK(data_clk)
    );

    // Register the write data
    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n) din_q <= 16'd0;
        else        din_q <= din;
    end

    // Clock the sequencer only while a sleep is requested or under way
    // The latch opens while clk is low, so sleep must settle before the rising edge.
    assign state_busy = sleep | (state != AWAKE);

    sky130_fd_sc_hd__dlclkp_1 state_gate (
        .CLK (clk),
        .GATE(state_busy),
        .GCLK(state_clk)
    );

    // Sequence sleep and wake
    // The wake count runs to its end whatever sleep does, and sleep is sampled again once ready is high.
    always_ff @(posedge state_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= AWAKE;
        end else begin
            case (state)
                AWAKE:       if (sleep && !cs) state <= ASLEEP;
                ASLEEP:      if (!sleep) state <= WAKE_FIRST;
                WAKE_FIRST:  state <= WAKE_SECOND;
                default:     state <= AWAKE;
            endcase
        end
    end

    // Decode the outputs, each in one kit gate
    sky130_fd_sc_hd__nor2_1 ready_gate (
        .A(state[1]),
        .B(state[0]),
        .Y(ready)
    );

    sky130_fd_sc_hd__nor2b_1 kick_gate (
        .A  (state[1]),
        .B_N(state[0]),
        .Y  (kick)
    );

    sky130_fd_sc_hd__nand2b_1 footer_gate (
        .A_N(state[1]),
        .B  (state[0]),
        .Y  (footer_en)
    );

endmodule
