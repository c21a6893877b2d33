// Reset test of the sequencer. Ten copies start from power-up with every register unknown, each
// holds reset from time zero and releases it at its own fixed phase of the 2 MHz clock, among
// them exactly on a rising and on a falling edge. From the first clock edge under reset until
// three conversions after the release, every bit of every output is sampled just after each edge
// and every unknown or high-impedance bit is counted. It prints the count as unknown_outputs.
`timescale 1ns / 1ps

module seq_reset;

  localparam int Copies = 10;
  localparam int Period = 500;
  localparam int Rise = 2250;              // rising edge after four and a half periods under reset
  localparam int Span = 3 * 20 * Period;   // three conversions after the release

  // Release phases in ns after a rising edge
  function automatic int phase(input int i);
    int phases[Copies] = '{0, 1, 60, 125, 249, 250, 251, 311, 437, 499};
    return phases[i];
  endfunction

  logic clock = 1'b0;
  logic high = 1'b0, low = 1'b0;

  always #(Period / 2) clock = ~clock;

  // Comparator decisions
  // A fixed 16-bit LFSR gives every half period a decision, changed 5 ns after the edge as the
  // comparators do. Both set together stands for a comparator fault and must not make X either.
  logic [15:0] pattern = 16'hace1;

  always @(clock) begin
    #5;
    pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    high = pattern[0];
    low  = pattern[1];
  end

  int unknown = 0, samples = 0;
  int unknown_copy[Copies];
  int strobes[Copies];

  for (genvar i = 0; i < Copies; i++) begin : copy
    logic reset;
    logic track, autozero, first, convert, zero, valid;
    logic [9:0] code;
    logic [15:0] outputs;

    sequencer dut (.clock, .reset, .high, .low, .track, .autozero, .first, .convert, .zero, .valid, .code);

    assign outputs = {track, autozero, first, convert, zero, valid, code};

    // Reset from power-up
    // Reset starts unknown and rises at time zero, so the asynchronous clear sees an edge.
    initial begin
      reset = 1'bx;
      #0 reset = 1'b1;
      #(Rise + phase(i)) reset = 1'b0;
    end

    // Outputs after each edge
    always @(clock) begin
      if ($time > 0 && $time <= Rise + phase(i) + Span) begin
        #1;
        samples++;
        for (int b = 0; b < 16; b++) begin
          if ($isunknown(outputs[b])) begin
            unknown++;
            unknown_copy[i]++;
          end
        end
      end
    end

    always @(posedge valid) if (!reset) strobes[i]++;
  end

  initial begin
    int missing;
    #(Rise + phase(Copies - 1) + Span + Period);
    missing = 0;
    for (int i = 0; i < Copies; i++) begin
      if (unknown_copy[i] != 0) $display("release %0d ns after a rising edge: %0d unknown bits", phase(i), unknown_copy[i]);
      if (strobes[i] < 3) begin
        $display("release %0d ns after a rising edge: %0d valid strobes, 3 expected", phase(i), strobes[i]);
        missing++;
      end
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    // A copy that never converts has not been tested, so the run fails rather than reporting.
    if (missing != 0) $fatal(1, "%0d copies converted fewer than three times", missing);
    $finish;
  end

endmodule
