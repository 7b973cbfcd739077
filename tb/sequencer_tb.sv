// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD_NS = 10.0;
    // The host's flops launch their outputs this long after the rising edge.
    localparam real LAUNCH_NS = 0.5;
    localparam int WAKE_LIMIT = 10;
    localparam int SEED = 16;
    localparam int RANDOM_STEPS = 400;
    localparam int MESSAGE_LIMIT = 30;
    localparam int ACCESS_LIMIT = 100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep_req = 1'b0;
    logic        host_ce = 1'b0;
    logic        host_we = 1'b0;
    logic [3:0]  host_a = '0;
    logic [15:0] host_d = '0;
    logic [15:0] host_q;
    logic        ready;
    logic        mem_ce;
    logic        mem_we;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_sleep;
    logic [15:0] mem_q;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .sleep_req(sleep_req),
        .host_ce(host_ce), .host_we(host_we), .host_a(host_a), .host_d(host_d),
        .host_q(host_q), .ready(ready),
        .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d),
        .mem_sleep(mem_sleep), .mem_q(mem_q)
    );

    bigkeep16 macro (
        .CLK(clk), .CE(mem_ce), .WE(mem_we), .SLEEP(mem_sleep),
        .A(mem_a), .D(mem_d), .Q(mem_q)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // scoreboard and monitor state
    logic [15:0] words [16];
    int          failures = 0;
    int          checks = 0;
    int          edges = 0;
    int          sleep_rises = 0;
    int          wakes_timed = 0;
    int          seed = SEED;
    bit          monitoring = 1'b0;
    bit          taken = 1'b0;
    bit          read_pending = 1'b0;
    bit          capture_ok = 1'b0;
    bit          ready_before = 1'b0;
    bit          sleep_before = 1'b1;
    logic        ce_before = 1'b0;
    logic [3:0]  read_address;
    logic [15:0] read_expected;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGE_LIMIT)
            $display("sequencer_tb: FAIL at %0.1f ns: %s", $realtime, message);
        if (failures == MESSAGE_LIMIT)
            $display("sequencer_tb: further failures are counted but not printed");
    endtask

    task automatic check_known(input string where);
        checks++;
        // Use the XOR reduction, because Icarus reads $isunknown of a concatenation
        // as true inside an if.
        if ((^{host_q, ready, mem_ce, mem_we, mem_a, mem_d, mem_sleep}) === 1'bx)
            fail($sformatf("unknown %s: host_q %h ready %b CE %b WE %b A %h D %h SLEEP %b",
                           where, host_q, ready, mem_ce, mem_we, mem_a, mem_d, mem_sleep));
    endtask

    // Every check samples the values just before the edge, as the host's flops do.
    always @(posedge clk) begin
        edges++;
        if (monitoring) begin
            // compare the read taken at the previous edge
            if (read_pending) begin
                checks++;
                capture_ok = host_q === read_expected;
                if (!capture_ok)
                    fail($sformatf("read of word %0d gave %h, expected %h",
                                   read_address, host_q, read_expected));
            end
            read_pending = 1'b0;

            // check the gating while the macro is asleep or waking
            check_known("at the rising edge");
            checks++;
            if (!ready && !ready_before && host_q !== '0)
                fail($sformatf("host_q is %h while ready is low", host_q));
            if (!ready && mem_ce !== 1'b0)
                fail("CE reached the macro while ready was low");
            if (ready && mem_ce !== host_ce)
                fail("CE did not follow the host while ready was high");
            if (mem_we !== host_we || mem_a !== host_a || mem_d !== host_d)
                fail("WE, A or D differ between the host and the macro");
            if (ready && mem_sleep)
                fail("ready is high while SLEEP is high");

            // check that SLEEP moves only at an edge where CE was low
            if (mem_sleep !== sleep_before) begin
                if (mem_sleep) sleep_rises++;
                if (ce_before !== 1'b0)
                    fail($sformatf("SLEEP went %b at an edge where CE was high", mem_sleep));
            end

            // take the access into the scoreboard
            taken = ready && host_ce;
            if (taken && host_we)
                words[host_a] = host_d;
            if (taken && !host_we) begin
                read_pending = 1'b1;
                read_address = host_a;
                read_expected = words[host_a];
            end

            ready_before = ready;
            sleep_before = mem_sleep;
            ce_before = mem_ce;
        end
    end

    always @(negedge clk)
        if (monitoring) check_known("at the falling edge");

    // Host driver
    // Each task starts and ends at a launch instant, just after a rising edge.

    task automatic step();
        @(posedge clk);
        #(LAUNCH_NS);
    endtask

    task automatic idle(input int count);
        repeat (count) step();
    endtask

    function automatic logic [15:0] random_word();
        return $random(seed);
    endfunction

    // hold one access until an edge takes it
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        int waited;
        host_ce = 1'b1;
        host_we = write;
        host_a = address;
        host_d = data;
        waited = 0;
        do begin
            step();
            waited++;
        end while (!taken && waited < ACCESS_LIMIT);
        if (!taken)
            fail($sformatf("access to word %0d not taken within %0d edges", address, ACCESS_LIMIT));
        host_ce = 1'b0;
        host_we = $random(seed);
        host_a = $random(seed);
        host_d = random_word();
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        access(1'b1, address, data);
    endtask

    task automatic read_word(input logic [3:0] address);
        access(1'b0, address, random_word());
    endtask

    // read every word back and capture the last one
    task automatic read_all();
        for (int address = 0; address < 16; address++)
            read_word(address[3:0]);
        step();
    endtask

    // drop the request with a read held, and time its first correct read
    task automatic wake_and_read(input logic [3:0] address, output int cycles);
        int request;
        request = edges;
        sleep_req = 1'b0;
        read_word(address);
        step();
        cycles = edges - request;
        wakes_timed++;
        checks++;
        if (!capture_ok || cycles > WAKE_LIMIT)
            fail($sformatf("first read after the wake request came %0d cycles after it, %s",
                           cycles, capture_ok ? "correct" : "wrong"));
    endtask

    // check that SLEEP is high
    task automatic expect_sleep();
        checks++;
        if (mem_sleep !== 1'b1)
            fail("SLEEP did not rise for a request held past the drain cycle");
    endtask

    int failures_mark = 0;
    int checks_mark = 0;

    task automatic report(input string scenario, input string detail);
        $display("sequencer_tb: %s, %0d checks, %0d failed%s", scenario,
                 checks - checks_mark, failures - failures_mark, detail);
        failures_mark = failures;
        checks_mark = checks;
    endtask

    // time-out
    initial begin
        #(200_000 * PERIOD_NS);
        $display("sequencer_tb: time-out at %0.1f ns", $realtime);
        $fatal(1, "sequencer_tb: time-out");
    end

    // Scenarios

    int cycles;
    int rises;
    int first_ready;
    string unit;
    logic [3:0] address;
    logic [15:0] data;

    initial begin
        for (int index = 0; index < 16; index++)
            words[index] = 'x;

        // reset and first wake
        #1 rst_n = 1'b0;
        monitoring = 1'b1;
        idle(3);
        rst_n = 1'b1;
        first_ready = edges;
        while (!ready && edges - first_ready <= WAKE_LIMIT) step();
        checks++;
        if (!ready)
            fail($sformatf("ready still low %0d cycles after reset", WAKE_LIMIT));
        report("reset", $sformatf(", ready %0d cycles after the release", edges - first_ready));

        // fill and read back
        for (int index = 0; index < 16; index++)
            write_word(index[3:0], 16'hA5C3 ^ (index * 16'h1111));
        read_all();
        report("fill and read back", "");

        // sleep request in the cycle of a read
        sleep_req = 1'b1;
        read_word(4'd5);
        idle(3);
        expect_sleep();
        wake_and_read(4'd6, cycles);
        read_all();
        report("sleep in a read cycle", $sformatf(", first read %0d cycles after the wake request", cycles));

        // sleep request in the cycle of a write
        sleep_req = 1'b1;
        write_word(4'd9, 16'h3C96);
        idle(3);
        expect_sleep();
        wake_and_read(4'd9, cycles);
        read_all();
        report("sleep in a write cycle", $sformatf(", first read %0d cycles after the wake request", cycles));

        // sleep request in an idle cycle
        sleep_req = 1'b1;
        idle(4);
        expect_sleep();
        wake_and_read(4'd0, cycles);
        read_all();
        report("sleep in an idle cycle", $sformatf(", first read %0d cycles after the wake request", cycles));

        // sleep request right after a read and right after a write
        read_word(4'd12);
        sleep_req = 1'b1;
        idle(3);
        expect_sleep();
        wake_and_read(4'd12, cycles);
        write_word(4'd3, 16'hF00F);
        sleep_req = 1'b1;
        idle(3);
        expect_sleep();
        wake_and_read(4'd3, cycles);
        read_all();
        report("sleep back to back with an access", $sformatf(", first read %0d cycles after the wake request", cycles));

        // read launched in the drain cycle and held through the sleep
        sleep_req = 1'b1;
        step();
        host_ce = 1'b1;
        host_we = 1'b0;
        host_a = 4'd7;
        idle(5);
        expect_sleep();
        wake_and_read(4'd7, cycles);
        read_all();
        report("read held from the drain cycle through the sleep",
               $sformatf(", first read %0d cycles after the wake request", cycles));

        // request withdrawn in the drain cycle, with and without a read in the request cycle
        rises = sleep_rises;
        sleep_req = 1'b1;
        step();
        wake_and_read(4'd10, cycles);
        sleep_req = 1'b1;
        read_word(4'd11);
        wake_and_read(4'd11, cycles);
        checks++;
        if (sleep_rises != rises)
            fail("SLEEP rose for a request withdrawn in the drain cycle");
        read_all();
        report("request withdrawn in the drain cycle", $sformatf(", first read %0d cycles after the withdrawal", cycles));

        // request withdrawn one to three cycles after SLEEP rose
        for (int held = 1; held <= 3; held++) begin
            sleep_req = 1'b1;
            idle(1 + held);
            expect_sleep();
            wake_and_read(held[3:0], cycles);
            unit = "cycles";
            if (held == 1) unit = "cycle";
            report($sformatf("request withdrawn with SLEEP high for %0d %s", held, unit),
                   $sformatf(", first read %0d cycles after the withdrawal", cycles));
        end
        read_all();
        report("data after the withdrawn requests", "");

        // random traffic with sleeps of random length
        for (int count = 0; count < RANDOM_STEPS; count++) begin
            address = $random(seed);
            data = random_word();
            case ($unsigned($random(seed)) % 8)
                0, 1, 2: read_word(address);
                3, 4: write_word(address, data);
                5: idle(1 + $unsigned($random(seed)) % 3);
                default: begin
                    sleep_req = 1'b1;
                    case ($unsigned($random(seed)) % 3)
                        0: read_word(address);
                        1: write_word(address, data);
                        default: step();
                    endcase
                    idle($unsigned($random(seed)) % 6);
                    wake_and_read($random(seed), cycles);
                end
            endcase
        end
        read_all();
        report($sformatf("random traffic, seed %0d, %0d steps", SEED, RANDOM_STEPS),
               $sformatf(", %0d sleeps so far", sleep_rises));

        // fail a run that never slept or never timed a wake
        checks++;
        if (sleep_rises < 10 || wakes_timed < 10)
            fail($sformatf("only %0d sleeps and %0d timed wakes", sleep_rises, wakes_timed));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
