// Jujcap deskew register.
//
// The pipeline array takes a word's bit k in stage k, half a period (T/2) after bit k-1, and stage 7
// one half period later again (architecture, Operating principle). Stage k's bit latch is open during
// one quarter of the period 2T for each path, so its bit line d[k] must change at the start of that
// quarter and hold for one period T:
//   din sampled on the rising edge at time nT  ->  d[k] changes at nT + h(k) T/2,
//   h(k) = k + 1 for k = 0..6, h(7) = 9.
// Each bit is a chain of rising-edge registers (one per whole period of delay) ended, where h(k) is odd,
// by one falling-edge register. No reset: the chain flushes itself within five periods.
module jujcap_deskew (
  input  logic       clk,   // CKD from the clock generator, in phase with the CLK pin
  input  logic [7:0] din,   // offset-binary word from the D pins, sampled on the rising edge
  output logic [7:0] d      // d[k]: bit line of pipeline stage k
);
  logic [7:0] sampled;

  always_ff @(posedge clk) sampled <= din;

  for (genvar k = 0; k < 8; k++) begin : g_bit
    localparam int HALVES = (k == 7) ? 9 : k + 1;  // delay after sampling, in half periods
    localparam int WHOLE  = HALVES / 2;             // rising-edge registers after the sampling one
    localparam bit HALF   = (HALVES % 2) == 1;      // one falling-edge register at the end

    logic chain [0:WHOLE];
    assign chain[0] = sampled[k];
    for (genvar j = 1; j <= WHOLE; j++) begin : g_period
      always_ff @(posedge clk) chain[j] <= chain[j-1];
    end

    if (HALF) begin : g_half
      logic late;
      always_ff @(negedge clk) late <= chain[WHOLE];
      assign d[k] = late;
    end else begin : g_whole
      assign d[k] = chain[WHOLE];
    end
  end
endmodule
