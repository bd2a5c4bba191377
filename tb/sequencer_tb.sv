// ---------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench and reset test
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD      = 1.0e9 / 32768.0;
    localparam real CLOCK_START = 100.0;
    localparam int  AMP_EDGES   = 2;
    localparam int  READY_EDGES = 5;
    localparam int  RANDOM_RUNS = 40;

    logic pd;
    logic clk;
    logic bias_en, exc_onb, amp_en, ready;

    int failures        = 0;
    int unknown_outputs = 0;
    int edges           = 0;
    int amp_rises       = 0;
    int ready_rises     = 0;
    int wake_ups        = 0;
    int seed            = 20261225;

    sequencer dut (
        .pd      (pd),
        .clk     (clk),
        .bias_en (bias_en),
        .exc_onb (exc_onb),
        .amp_en  (amp_en),
        .ready   (ready)
    );

    // ------------------------------------------------------------ clock

    // CLK stays unknown until CLOCK_START, so the reset test sees no edge
    initial begin
        #(CLOCK_START);
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = !clk;
    end

    // ------------------------------------------------------------ reference model

    always @(posedge clk or posedge pd) begin
        if (pd)
            edges = 0;
        else if (edges < 100)
            edges = edges + 1;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.3f us: %s (pd %b, edges %0d, outputs %b%b%b%b)",
                     $realtime / 1000.0, what, pd, edges,
                     bias_en, exc_onb, amp_en, ready);
    endtask

    // Icarus gives $isunknown of a concatenation as 1, so pack first
    task automatic check();
        logic [3:0] sample;
        sample = {bias_en, exc_onb, amp_en, ready};
        if ($isunknown(sample)) begin
            fail("unknown output");
        end else begin
            if (bias_en !== !pd)
                fail("BIAS_EN is not the complement of PD");
            if (exc_onb !== pd)
                fail("EXC_ONB does not follow PD");
            if (amp_en !== (!pd && edges >= AMP_EDGES))
                fail("AMP_EN at the wrong edge");
            if (ready !== (!pd && edges >= READY_EDGES))
                fail("READY at the wrong edge");
        end
    endtask

    // every input change is checked 1 ns later
    always @(pd or clk) begin
        fork
            begin
                #1;
                check();
            end
        join_none
    end

    // ------------------------------------------------------------ glitch monitor

    always @(negedge pd) begin
        amp_rises   = 0;
        ready_rises = 0;
    end

    always @(posedge amp_en) begin
        amp_rises++;
        if (amp_rises > 1)
            fail("AMP_EN rose twice");
    end

    always @(posedge ready) begin
        wake_ups++;
        ready_rises++;
        if (ready_rises > 1)
            fail("READY rose twice");
    end

    always @(negedge amp_en)
        if (pd !== 1'b1)
            fail("AMP_EN fell with PD low");

    always @(negedge ready)
        if (pd !== 1'b1)
            fail("READY fell with PD low");

    // ------------------------------------------------------------ stimulus

    // PD moves a fraction of a period after a rising CLK edge. Fractions
    // near 0.5 are pushed off the falling edge, so no input change is
    // simultaneous with another.
    task automatic set_pd(input logic value, input real fraction);
        real delay;
        if (fraction > 0.499 && fraction < 0.501)
            fraction = 0.49;
        @(posedge clk);
        delay = fraction * PERIOD;
        if (delay < 2.0)
            delay = 2.0;
        #(delay);
        pd = value;
    endtask

    task automatic wait_periods(input real count);
        #(count * PERIOD);
    endtask

    // a pulse of PD high, width in ns, away from both CLK edges
    task automatic short_pulse(input real fraction, input real width);
        set_pd(1'b1, fraction);
        #(width);
        pd = 1'b0;
    endtask

    real phases[] = '{0.003, 0.2, 0.45, 0.55, 0.8, 0.997};
    real        fraction;
    real        duration;
    logic [3:0] outputs;

    initial begin
        // reset test: flip-flops and CLK unknown, PD raised at 1 ns
        #1;
        pd = 1'b1;
        #49;
        outputs = {bias_en, exc_onb, amp_en, ready};
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown_outputs++;

        // full wake-up from several CLK phases
        wait_periods(2.5);
        foreach (phases[i]) begin
            set_pd(1'b0, phases[i]);
            wait_periods(7.3);
            set_pd(1'b1, phases[(i + 2) % phases.size()]);
            wait_periods(1.5);
        end

        // PD rising after AMP_EN, before READY
        set_pd(1'b0, 0.3);
        wait_periods(3.2);
        set_pd(1'b1, 0.6);
        wait_periods(0.7);
        set_pd(1'b0, 0.1);
        wait_periods(7.0);

        // pulses shorter than a period, with CLK high and with CLK low
        short_pulse(0.1, 50.0);
        wait_periods(6.5);
        short_pulse(0.6, 50.0);
        wait_periods(6.5);
        short_pulse(0.05, 0.85 * PERIOD);
        wait_periods(6.5);

        // random phases and lengths, fixed seed
        repeat (RANDOM_RUNS) begin
            fraction = ($unsigned($random(seed)) % 990 + 5) / 1000.0;
            set_pd(1'b1, fraction);
            duration = ($unsigned($random(seed)) % 2000) / 1000.0;
            wait_periods(duration);
            fraction = ($unsigned($random(seed)) % 990 + 5) / 1000.0;
            set_pd(1'b0, fraction);
            duration = ($unsigned($random(seed)) % 8000) / 1000.0;
            wait_periods(duration);
        end

        // a bench that never wakes the sequencer proves nothing
        wait_periods(1.0);
        if (wake_ups < 10)
            fail($sformatf("only %0d wake-ups reached READY", wake_ups));
        $display("wake_ups = %0d", wake_ups);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
