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

    logic       sync_first;
    logic       sync_second;
    logic [1:0] count;
    logic       ready_reg;

    // PD is the only reset, so it must be high while VDD ramps
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // settling count after AMP_EN
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count     <= 2'd0;
            ready_reg <= 1'b0;
        end else begin
            if (sync_second && !count[1])
                count <= count + 2'd1;
            if (count[1])
                ready_reg <= 1'b1;
        end
    end

    // PD gates every enable directly, so no output waits for a clock edge
    // after PD rises. READY comes from a flip-flop because decoding the
    // counter would glitch on its 01 to 10 step.
    assign bias_en = !pd;
    assign exc_onb = pd;
    assign amp_en  = sync_second && !pd;
    assign ready   = ready_reg && !pd;

endmodule
