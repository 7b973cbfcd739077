// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real LAUNCH_NS = 0.5;
    localparam int AFTER_CYCLES = 8;
    localparam int OUTPUT_BITS = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        sleep_req = 1'b0;
    logic        host_ce = 1'b0;
    logic        host_we = 1'b0;
    logic [3:0]  host_a = 4'h0;
    logic [15:0] host_d = 16'h0000;
    logic [15:0] mem_q = 16'hC35A;
    logic [15:0] host_q;
    logic        ready;
    logic        mem_ce;
    logic        mem_we;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_sleep;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .sleep_req(sleep_req),
        .host_ce(host_ce), .host_we(host_we), .host_a(host_a), .host_d(host_d),
        .host_q(host_q), .ready(ready),
        .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d),
        .mem_sleep(mem_sleep), .mem_q(mem_q)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int                     checks = 0;
    bit                     checking = 1'b0;

    assign outputs = {host_q, ready, mem_ce, mem_we, mem_a, mem_d, mem_sleep};

    // note every output bit that is X or Z
    task automatic check(input string where);
        logic [OUTPUT_BITS-1:0] unknown;
        checks++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            unknown[index] = (outputs[index] ^ 1'b0) === 1'bx;
        if ((unknown & ~unknown_seen) != '0)
            $display("reset_tb: unknown output at %0.1f ns (%s): host_q %h ready %b CE %b WE %b A %h D %h SLEEP %b",
                     $realtime, where, host_q, ready, mem_ce, mem_we, mem_a, mem_d, mem_sleep);
        unknown_seen = unknown_seen | unknown;
    endtask

    always @(posedge clk) if (checking) check("rising edge");
    always @(negedge clk) if (checking) check("falling edge");

    task automatic step();
        @(posedge clk);
        #(LAUNCH_NS);
    endtask

    // assert reset between edges, check at once, release and follow the wake
    task automatic apply_reset(input string label);
        int first_check;
        first_check = checks;
        #(PERIOD_NS * 0.3) rst_n = 1'b0;
        #0.1 check("reset asserted");
        checking = 1'b1;
        repeat (3) step();
        rst_n = 1'b1;
        repeat (AFTER_CYCLES) step();
        $display("reset_tb: %s, %0d checks, %0d unknown output bits so far", label,
                 checks - first_check, $countones(unknown_seen));
    endtask

    initial begin
        // time-out
        #(10_000 * PERIOD_NS);
        $fatal(1, "reset_tb: time-out at %0.1f ns", $realtime);
    end

    initial begin
        // reset at power-up with the host idle
        #1 apply_reset("reset at power-up, host idle");

        // reset while ready, with a read held
        host_ce = 1'b1;
        host_a = 4'd9;
        step();
        apply_reset("reset while ready, read held");

        // reset during the wake count, with a write and a sleep request held
        host_we = 1'b1;
        host_d = 16'h5AA5;
        sleep_req = 1'b1;
        repeat (3) step();
        sleep_req = 1'b0;
        repeat (2) step();
        sleep_req = 1'b1;
        apply_reset("reset during the wake count, write and sleep request held");
        sleep_req = 1'b0;
        repeat (AFTER_CYCLES) step();
        $display("reset_tb: wake after the held sleep request, %0d unknown output bits so far",
                 $countones(unknown_seen));

        if (checks < 50)
            $fatal(1, "reset_tb: only %0d checks ran", checks);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
