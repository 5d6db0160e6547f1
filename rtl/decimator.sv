// Sinc3 decimator by 256 for the Bazel bitstream, in the 1.2 V domain.
module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        \bit ,
    output logic [24:0] data,
    output logic        valid
);

  // The register width is that of the largest output, 2^24. The integrators wrap, and the combs
  // undo the wrap exactly because every output fits in 25 bits.
  localparam int WIDTH = 25;
  localparam int RATIO = 256;

  // RESET
  // Asserted asynchronously, released on the second rising edge after rst_n rises.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // INPUT
  // The bit is taken on the falling edge, which ends phase 1. The comparator decides early in
  // phase 1 and holds its bit until the next decision, so the falling edge sits in the middle of
  // the bit's stable interval.
  logic sample;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) sample <= 1'b0;
    else sample <= \bit ;
  end

  // INTEGRATORS
  logic [WIDTH-1:0] integrator1, integrator2, integrator3;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + WIDTH'(sample);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // DECIMATION
  logic [7:0] count;
  logic       decimate;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count <= '0;
    else count <= count + 8'd1;
  end

  assign decimate = (count == 8'(RATIO - 1));

  // COMBS
  // Three words at the output rate fill the combs, so valid stays low for the first three.
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [1:0]       filled;

  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data   <= '0;
      valid  <= 1'b0;
      filled <= '0;
    end else begin
      valid <= 1'b0;
      if (decimate) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        if (filled == 2'd3) begin
          data  <= comb3;
          valid <= 1'b1;
        end else begin
          filled <= filled + 2'd1;
        end
      end
    end
  end

endmodule
