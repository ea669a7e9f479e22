// Self-checking testbench of ermhold_seq: directed and random en and rst_n against a reference model
`timescale 1ns / 1ps

module tb_ermhold_seq;

    localparam int PERIOD_NS = 1000;
    localparam int RANDOM_CYCLES = 20000;
    localparam int REPORT_LIMIT = 20;

    // Reference model: rising edges counted since en and rst_n were last both high
    localparam int RUN_EDGES = 2;
    localparam int INIT_EDGES = 1;
    localparam int VALID_EDGES = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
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

    int released_edges = 0;
    int failures = 0;
    int checks = 0;
    int valid_rises = 0;
    int init_rises = 0;
    int seed = 1;
    int flip_odds = 4;
    logic last_valid = 1'b0;
    logic last_init = 1'b0;

    // Compare
    task automatic check(input string where);
        logic run_model;
        logic init_model;
        logic valid_model;

        run_model = released_edges >= RUN_EDGES;
        init_model = run_model && released_edges < RUN_EDGES + INIT_EDGES;
        valid_model = released_edges >= RUN_EDGES + VALID_EDGES;
        checks++;

        if (run !== run_model || init !== init_model || valid !== valid_model) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("%0t ns %s: en=%b rst_n=%b edges=%0d, run init valid = %b%b%b, expected %b%b%b",
                         $time, where, en, rst_n, released_edges, run, init, valid,
                         run_model, init_model, valid_model);
        end

        if (valid === 1'b1 && last_valid !== 1'b1) valid_rises++;
        if (init === 1'b1 && last_init !== 1'b1) init_rises++;
        last_valid = valid;
        last_init = init;
    endtask

    // Stimulus steps, each followed by a check
    task automatic rise;
        if (en && rst_n) released_edges++;
        clk = 1'b1;
        #1 check("after rise");
    endtask

    task automatic fall;
        clk = 1'b0;
        #1 check("after fall");
    endtask

    task automatic drive(input logic en_value, input logic rst_n_value);
        en = en_value;
        rst_n = rst_n_value;
        if (!en || !rst_n) released_edges = 0;
        #1 check("after drive");
    endtask

    // One clock period. Inputs change at the given offsets within each half, away from the
    // rising edge, because the synchroniser's metastable window is not modelled here.
    task automatic cycle(input logic en_high, input logic rst_n_high, input int offset_high,
                         input logic en_low, input logic rst_n_low, input int offset_low);
        rise;
        #(offset_high - 1);
        drive(en_high, rst_n_high);
        #(PERIOD_NS / 2 - offset_high - 1);
        fall;
        #(offset_low - 1);
        drive(en_low, rst_n_low);
        #(PERIOD_NS / 2 - offset_low - 2);
        check("before rise");
        #1;
    endtask

    task automatic hold(input logic en_value, input logic rst_n_value, input int cycles);
        repeat (cycles) cycle(en_value, rst_n_value, 250, en_value, rst_n_value, 250);
    endtask

    // A low pulse of en inside one half period
    task automatic en_glitch(input int width_ns);
        rise;
        #199;
        drive(1'b0, rst_n);
        #(width_ns - 1);
        drive(1'b1, rst_n);
        #(PERIOD_NS / 2 - 200 - width_ns - 1);
        fall;
        #(PERIOD_NS / 2 - 2);
        check("before rise");
        #1;
    endtask

    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    logic en_next_high;
    logic en_next_low;
    logic rst_n_next_high;
    logic rst_n_next_low;

    initial begin
        #(PERIOD_NS / 2);

        // Reset released with en already high
        hold(1'b1, 1'b0, 3);
        hold(1'b1, 1'b1, 12);

        // Power-down of three cycles, then a restart
        hold(1'b0, 1'b1, 3);
        hold(1'b1, 1'b1, 12);

        // en falls during init
        hold(1'b0, 1'b1, 2);
        hold(1'b1, 1'b1, 3);
        hold(1'b0, 1'b1, 1);
        hold(1'b1, 1'b1, 12);

        // en falls one cycle before valid
        hold(1'b0, 1'b1, 1);
        hold(1'b1, 1'b1, RUN_EDGES + VALID_EDGES - 1);
        hold(1'b0, 1'b1, 1);
        hold(1'b1, 1'b1, 12);

        // Short low pulses of en while valid
        en_glitch(20);
        hold(1'b1, 1'b1, 12);
        en_glitch(250);
        hold(1'b1, 1'b1, 12);

        // Reset pulse while valid, then en rising during reset
        cycle(1'b1, 1'b0, 100, 1'b1, 1'b1, 100);
        hold(1'b1, 1'b1, 12);
        hold(1'b0, 1'b0, 2);
        hold(1'b1, 1'b0, 2);
        hold(1'b1, 1'b1, 12);

        // en high only between two rising edges
        hold(1'b0, 1'b1, 2);
        cycle(1'b0, 1'b1, 250, 1'b1, 1'b1, 100);
        cycle(1'b0, 1'b1, 50, 1'b0, 1'b1, 250);
        hold(1'b0, 1'b1, 2);

        // Random en and rst_n, toggled in either half
        en_next_high = en;
        rst_n_next_high = rst_n;
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            if (i % 64 == 0) flip_odds = 2 << pick(0, 5);

            en_next_high = (pick(1, flip_odds) == 1) ? !en_next_high : en_next_high;
            rst_n_next_high = rst_n_next_high ? (pick(1, 200) != 1) : (pick(1, 3) == 1);
            en_next_low = (pick(1, flip_odds) == 1) ? !en_next_high : en_next_high;
            rst_n_next_low = rst_n_next_high ? (pick(1, 200) != 1) : (pick(1, 3) == 1);

            cycle(en_next_high, rst_n_next_high, pick(20, 480),
                  en_next_low, rst_n_next_low, pick(20, 450));

            en_next_high = en_next_low;
            rst_n_next_high = rst_n_next_low;
        end

        // A bench that never reached init or valid has shown nothing
        if (init_rises == 0 || valid_rises == 0) failures++;

        $display("checks = %0d", checks);
        $display("init_rises = %0d", init_rises);
        $display("valid_rises = %0d", valid_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
