// Icarus testbench of sinc3, run by benches/decimator.py
`timescale 1ns / 1ps

module sinc3_tb;

  localparam real HALF_PERIOD = 97.65625;
  localparam int RESET_CLOCKS = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bs = 1'bx;
  logic [21:0] data;
  logic        valid;

  sinc3 dut (.clk, .rst_n, .bs, .data, .valid);

  string stimulus_name, words_name;
  int    stimulus, words, reset_at, bit_value, played, edges, unknown;

  // One clock with the outputs read half a period after the rising edge. A word is logged with
  // the number of the rising edge since reset that produced it. Each output is tested on its own
  // because Icarus 13 reported $isunknown({data, valid}) as true on known values during the first reset.
  task automatic clock();
    #HALF_PERIOD clk = 1'b1;
    #HALF_PERIOD clk = 1'b0;
    if ($isunknown(data) || $isunknown(valid)) unknown++;
    else if (valid) $fdisplay(words, "word %0d %0d", edges, data);
    edges++;
  endtask

  // bs is unknown while reset is held, to show that reset alone sets the outputs
  task automatic reset();
    bs = 1'bx;
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    #(HALF_PERIOD / 2);
    repeat (RESET_CLOCKS) clock();
    rst_n = 1'b1;
    edges = 0;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("words=%s", words_name))
      $fatal(1, "usage: vvp sinc3_tb.vvp +stimulus=FILE +words=FILE [+reset_at=N]");
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_name);
    words = $fopen(words_name, "w");
    if (words == 0) $fatal(1, "cannot write %s", words_name);

    reset();
    while ($fscanf(stimulus, "%d", bit_value) == 1) begin
      if (played == reset_at) reset();
      bs = bit_value[0];
      clock();
      played++;
    end

    $fdisplay(words, "end %0d %0d", played, unknown);
    $fclose(words);
    $fclose(stimulus);
    $finish;
  end

endmodule
