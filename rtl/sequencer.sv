// ---------------------------------------------------------------------------
// sequencer.sv  power-up sequencer of the bridge readout
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic pd,
    input  logic clk,
    output logic bias_en,
    output logic exc_onb,
    output logic amp_en,
    output logic ready
);

    logic       clock;
    logic [2:0] stage;

    // Holding the clock high in power-down stops the flip-flops' clock
    // current. The OR cannot make a rising edge when PD falls, so the first
    // edge counted is the first CLK edge after PD falls.
    assign clock = clk | pd;

    // stage steps 000, 001, 011, 111, 110, 100 and holds there. Bits 0
    // and 1 are the two-flip-flop synchroniser, since only bit 0 can change
    // on the first edge and bit 1 samples it on the next. Every later step
    // changes one bit, so the decoded outputs cannot glitch. The unused
    // states 010 and 101 rejoin the sequence.
    // PD is the only reset, so it must be high while VDD ramps.
    always_ff @(posedge clock or posedge pd) begin
        if (pd) begin
            stage <= 3'b000;
        end else begin
            stage[0] <= !stage[2];
            stage[1] <= stage[0];
            stage[2] <= stage[2] || (stage[1] && stage[0]);
        end
    end

    // PD gates every enable directly, so no output waits for a clock edge
    assign bias_en = !pd;
    assign exc_onb = pd;
    assign amp_en  = (stage[1] || stage[2]) && !pd;
    assign ready   = stage[2] && !stage[1] && !pd;

endmodule
