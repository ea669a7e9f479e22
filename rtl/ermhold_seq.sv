// ermhold_seq powers the sample-and-hold up and flags its held output as valid. While en is low
// or rst_n is asserted every register is cleared, so run, init and valid drop at once. Once both
// are released, en passes a two-stage synchroniser whose second stage is run itself, so run rises
// on a rising clk edge, half a period from the falling edge at which the clock generator samples
// its enable. init then stays high for INIT_CYCLES cycles, and valid rises on the rising edge
// VALID_CYCLES cycles after run, when a settled sample taken after the restart is held.
module ermhold_seq #(
    // One cycle of CMFB precharge, from run rising to the first phi1. Longer holds the CMFB
    // controls at the bias level after the clock generator starts, and start-up grows with it.
    parameter int INIT_CYCLES = 1,

    // The first held sample within 0.1% of full scale comes at most 3 cycles after run at every
    // corner (func at tt, ss_cold, ss_hot and ff_hot with the kit-cell sequencer), so valid at 4
    // cycles leaves one whole sample of margin.
    parameter int VALID_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic run,
    output logic init,
    output logic valid
);

    localparam int COUNT_WIDTH = $clog2(VALID_CYCLES + 1);

    logic clear_n;
    logic armed;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;

    // A low en clears like a reset. Every register but armed holds 0 with a 0 at its input
    // while the clear is released, so only armed can see the release as a timing violation.
    assign clear_n = rst_n & en;

    assign count_next = (count == COUNT_WIDTH'(VALID_CYCLES)) ? count : count + 1'b1;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            armed <= 1'b0;
            run   <= 1'b0;
            count <= '0;
            init  <= 1'b0;
            valid <= 1'b0;
        end else begin
            armed <= 1'b1;
            run   <= armed;

            // cycles since run rose
            if (run) count <= count_next;

            init  <= armed && (!run || count_next < COUNT_WIDTH'(INIT_CYCLES));
            valid <= run && count_next >= COUNT_WIDTH'(VALID_CYCLES);
        end
    end

endmodule
