// Sinc3 decimator of the modulator bitstream by 128, giving 22-bit offset-binary words.
// Three integrators add bs (0 or 1) at the modulator clock, and on the last clock of every 128 the
// third one is taken into three combs, whose output is the word (2^21 for a run of ones).
// The integrators wrap modulo 2^22, which the combs undo because every word lies within 0 to 2^21.
// valid stays low for the first three words after reset, which come from combs that are still filling.
module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  output logic [21:0] data,
  output logic        valid
);

  localparam int WIDTH = 22;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [6:0]       phase;
  logic [1:0]       flush;
  logic             decimate;

  assign decimate = &phase;
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // integrators
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      phase       <= '0;
    end else begin
      integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, bs};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase       <= phase + 7'd1;
    end
  end

  // combs and output word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      flush  <= 2'd3;
      data   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (decimate) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        if (flush != 2'd0) begin
          flush <= flush - 2'd1;
        end else begin
          data  <= comb3;
          valid <= 1'b1;
        end
      end
    end
  end

endmodule
