// Reset test of ermhold_seq: no unknown output once rst_n is asserted, and run low during reset
`timescale 1ns / 1ps

module tb_ermhold_seq_reset;

    localparam int PERIOD_NS = 1000;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    wire run;
    wire init;
    wire valid;

    ermhold_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .run(run),
        .init(init),
        .valid(valid)
    );

    int unknown_outputs = 0;
    int run_in_reset = 0;
    int checks = 0;
    logic judging = 1'b0;

    always #(PERIOD_NS / 2) clk = !clk;

    // Judge every output at both clock edges and at every input change
    task automatic check;
        checks++;
        if ($isunknown(run)) unknown_outputs++;
        if ($isunknown(init)) unknown_outputs++;
        if ($isunknown(valid)) unknown_outputs++;
        if (rst_n !== 1'b1 && run !== 1'b0) begin
            run_in_reset++;
            $display("%0t ns: run = %b during reset", $time, run);
        end
    endtask

    always @(clk or en or rst_n) if (judging) #1 check;

    task automatic wait_cycles(input int cycles);
        #(cycles * PERIOD_NS);
    endtask

    initial begin
        // Power-up: inputs and registers unknown until rst_n is asserted
        rst_n = 1'bx;
        en = 1'bx;
        #130;
        rst_n = 1'b0;
        #1 judging = 1'b1;
        check;

        // Reset with en unknown, high and low
        wait_cycles(3);
        en = 1'b1;
        wait_cycles(3);
        en = 1'b0;
        wait_cycles(2);

        // Released with en low, then enabled
        rst_n = 1'b1;
        wait_cycles(3);
        en = 1'b1;
        wait_cycles(12);

        // Reset while running, released with en still high
        #200 rst_n = 1'b0;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(12);

        $display("checks = %0d", checks);
        $display("run_in_reset = %0d", run_in_reset);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
