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

    typedef enum logic [1:0] {
        AWAKE       = 2'd0,
        ASLEEP      = 2'd1,
        WAKE_FIRST  = 2'd2,
        WAKE_SECOND = 2'd3
    } state_t;

    state_t state;
    logic   accept;
    logic   write_accept;
    logic   data_clk;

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

    // Sequence sleep and wake
    // The wake count runs to its end whatever sleep does, and sleep is sampled again once ready is high.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= AWAKE;
            ready     <= 1'b1;
            footer_en <= 1'b1;
            kick      <= 1'b0;
        end else begin
            case (state)
                AWAKE: begin
                    if (sleep && !cs) begin
                        state     <= ASLEEP;
                        ready     <= 1'b0;
                        footer_en <= 1'b0;
                        kick      <= 1'b1;
                    end
                end
                ASLEEP: begin
                    if (!sleep) begin
                        state     <= WAKE_FIRST;
                        footer_en <= 1'b1;
                        kick      <= 1'b0;
                    end
                end
                WAKE_FIRST: begin
                    state <= WAKE_SECOND;
                end
                default: begin
                    state <= AWAKE;
                    ready <= 1'b1;
                end
            endcase
        end
    end

endmodule
