// bigkeep16 model figures

`timescale 1ns / 1ps

module figures_tb;

    logic [15:0] Q;
    real         temperature;

    bigkeep16 dut (.CLK(1'b0), .CE(1'b0), .WE(1'b0), .SLEEP(1'b0), .A(4'd0), .D(16'd0), .Q(Q));

    // print the figures once the parameter file is read
    initial begin
        #1;
        $display("access_ns = %0.6f", dut.access_ns());
        $display("differential_mv = %0.4f", dut.differential_mv());
        for (int step = 0; step <= 25; step++) begin
            temperature = -40.0 + 5.0 * step;
            $display("sleep_ua %0.1f = %0.6g", temperature, dut.sleep_ua(temperature));
        end
        $finish;
    end

endmodule
