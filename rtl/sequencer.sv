// bigkeep16 sleep sequencer

module sequencer #(
    // rising edges from the SLEEP fall to ready; see the datasheet, Sleep sequencer
    parameter int WAKE_CYCLES = 3
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        sleep_req,
    input  logic        host_ce,
    input  logic        host_we,
    input  logic [3:0]  host_a,
    input  logic [15:0] host_d,
    output logic [15:0] host_q,
    output logic        ready,

    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_sleep,
    input  logic [15:0] mem_q
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    logic                  draining;
    logic                  waking;
    logic                  q_enable;
    logic [COUNT_BITS-1:0] count;

    // sleep and wake sequence
    // ready, SLEEP and the Q enable are flops of their own, so none can
    // glitch. Reset leaves the macro asleep, so the first ready always follows
    // a full wake count, whatever state the macro powered up in. A request
    // withdrawn while CE drains returns to ready without a sleep.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready     <= 1'b0;
            draining  <= 1'b0;
            mem_sleep <= 1'b1;
            waking    <= 1'b0;
            count     <= '0;
            q_enable  <= 1'b0;
        end else if (ready) begin
            if (sleep_req) begin
                ready    <= 1'b0;
                draining <= 1'b1;
            end
        end else if (draining) begin
            draining  <= 1'b0;
            mem_sleep <= sleep_req;
            ready     <= !sleep_req;
            q_enable  <= !sleep_req;
        end else if (mem_sleep) begin
            if (!sleep_req) begin
                mem_sleep <= 1'b0;
                waking    <= 1'b1;
                count     <= '0;
            end
        end else if (waking) begin
            if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
                waking   <= 1'b0;
                ready    <= 1'b1;
                q_enable <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // macro inputs
    // CE is gated by ready, so it is low for the edge before SLEEP rises and
    // for every edge until the wake count ends.
    assign mem_ce = host_ce & ready;
    assign mem_we = host_we;
    assign mem_a  = host_a;
    assign mem_d  = host_d;

    // output isolation
    // Q floats while VDDP is off, so the gates hold the host side low. They
    // stay open through the drain cycle, because a read taken at the edge where
    // ready falls returns its word in that cycle, and close as SLEEP rises.
    assign host_q = mem_q & {16{q_enable}};

endmodule
