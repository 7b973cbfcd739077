// bigkeep16 model wake phase sweep

`timescale 1ns / 1ps

module wake_phase_tb;

    localparam real PERIOD = 10.0;
    localparam logic [3:0] ADDRESS = 4'd9;
    localparam logic [15:0] WORD = 16'hA5C3;

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        SLEEP = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    wire  [15:0] Q;

    real phase_step = 0.1;
    integer phase_count = 100;

    bigkeep16 dut (.CLK(CLK), .CE(CE), .WE(WE), .SLEEP(SLEEP), .A(A), .D(D), .Q(Q));

    // run the clock, rising at 5 ns and every period after
    initial begin
        #(PERIOD / 2);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // wait for a falling or a rising clock edge
    task automatic falling();
        @(negedge CLK);
    endtask

    task automatic rising();
        @(posedge CLK);
    endtask

    initial begin : sweep
        real phase;

        if ($value$plusargs("phase_step=%f", phase_step)) ;
        if ($value$plusargs("phase_count=%d", phase_count)) ;
        $display("word %h", WORD);

        // write the word, then read it once
        falling();
        CE = 1'b1;
        WE = 1'b1;
        A = ADDRESS;
        D = WORD;
        falling();
        WE = 1'b0;
        D = '0;
        falling();
        CE = 1'b0;

        // sleep, then release at each phase after a rising edge and read every cycle
        // Inputs change at the falling edge, so that no set-up or hold window is met.
        for (int step = 0; step < phase_count; step++) begin
            phase = step * phase_step;
            falling();
            SLEEP = 1'b1;
            repeat (10) falling();
            CE = 1'b1;
            rising();
            #(phase);
            SLEEP = 1'b0;
            repeat (8) falling();
            CE = 1'b0;
            repeat (2) falling();
        end

        $display("end %0.4f", $realtime);
        $finish;
    end

    // report the pins that the measure reads
    always @(posedge CLK) $display("clk %0.4f", $realtime);
    always @(SLEEP) $display("sleep %0.4f %b", $realtime, SLEEP);
    always @(Q) $display("q %0.4f %h", $realtime, Q);

endmodule
