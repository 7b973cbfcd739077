// bigkeep16 model replay

`timescale 1ns / 1ps

module replay_tb;

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        SLEEP = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    wire  [15:0] Q;

    bigkeep16 dut (.CLK(CLK), .CE(CE), .WE(WE), .SLEEP(SLEEP), .A(A), .D(D), .Q(Q));

    // apply the pin states of the transistor run
    // Each line is "time clk ce we sleep A D", in ns and hex, the state after a change.
    initial begin : replay
        reg [8*256-1:0] path;
        integer         file;
        integer         count;
        real            at;
        integer         clock, enable, write, sleep;
        logic [3:0]     address;
        logic [15:0]    data;

        if (!$value$plusargs("replay=%s", path)) $fatal(1, "replay: no +replay=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "replay: cannot open %0s", path);
        forever begin
            count = $fscanf(file, "%f %d %d %d %d %h %h\n", at, clock, enable, write, sleep, address, data);
            if (count == -1) break;
            if (count != 7) $fatal(1, "replay: unreadable line after %0.4f ns", $realtime);
            if (at > $realtime) #(at - $realtime);
            CLK = clock[0];
            CE = enable[0];
            WE = write[0];
            SLEEP = sleep[0];
            A = address;
            D = data;
        end
        $fclose(file);

        // let the last access finish
        #20;

        // report the read differential and the supply current of one read and one write every 20 ns
        $display("replay: differential_mv %0.4f", dut.differential_mv());
        $display("replay: supply_ua %0.4f", dut.supply_ua(0.05, 0.05));
        $display("replay: end at %0.4f", $realtime);
        $finish;
    end

    // start with the words of the transistor run, one hex word a line from row 0
    // The words are set after a zero delay, so that the model's own initial block has cleared its memory first.
    initial begin : memory
        reg [8*256-1:0] path;
        integer         file;
        logic [15:0]    word;

        #0;
        if ($value$plusargs("memory=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "replay: cannot open %0s", path);
            for (int row = 0; row < 16; row++) begin
                if ($fscanf(file, "%h\n", word) != 1) $fatal(1, "replay: %0s holds no word for row %0d", path, row);
                dut.memory[row] = word;
            end
            $fclose(file);
        end
    end

    // sample the model's supply charge at each instant of the +charges file, one a line in ns
    initial begin : charges
        reg [8*256-1:0] path;
        integer         file;
        real            at;

        if ($value$plusargs("charges=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "replay: cannot open %0s", path);
            while ($fscanf(file, "%f\n", at) == 1) begin
                if (at > $realtime) #(at - $realtime);
                $display("replay: charge_pc %0.4f %0.9e", at, dut.supply_charge_pc());
            end
            $fclose(file);
        end
    end

    // report the pins that the measures read
    initial begin
        $display("clk %0.4f %b", $realtime, CLK);
        $display("sleep %0.4f %b", $realtime, SLEEP);
        $display("q %0.4f %b", $realtime, Q);
    end
    always @(CLK) $display("clk %0.4f %b", $realtime, CLK);
    always @(SLEEP) $display("sleep %0.4f %b", $realtime, SLEEP);
    always @(Q) $display("q %0.4f %b", $realtime, Q);

endmodule
