// Testbench of the real-number loop model at a DC or sine input.
`timescale 1ns / 1ps

module testbench;

  // MODEL PARAMETERS
  // Overridden at compile time, for example iverilog -P testbench.a=0.1.
  parameter real p1 = 0.97;
  parameter real p2 = 0.95;
  parameter real a = 0.2;
  parameter real a_full = a;
  parameter real gain_input = 2.0;
  parameter real gain_reference = 2.0;
  parameter real cs2_kick = 0.0103;
  parameter real offset = 0.0;
  parameter real noise = 0.0;
  parameter integer seed = 1;
  parameter real ktc_noise = 0.0;
  parameter real leak = 0.0;
  parameter real v1_start = 0.0;
  parameter real v2_start = 0.0;

  localparam real half_period = 1953.125;  // ns, 256 kHz clock
  localparam real pi = 3.141592653589793;

  real vdd = 0.6;
  real refp, refn, inp, inn;
  logic clk = 1'b0;
  wire bitstream;

  modulator #(
      .p1(p1), .p2(p2), .a(a), .a_full(a_full), .gain_input(gain_input), .gain_reference(gain_reference),
      .cs2_kick(cs2_kick), .offset(offset), .noise(noise), .seed(seed),
      .ktc_noise(ktc_noise), .leak(leak), .v1_start(v1_start), .v2_start(v2_start)
  ) dut (
      .inp(inp), .inn(inn), .refp(refp), .refn(refn), .vdd(vdd), .clk(clk), .\bit (bitstream)
  );

  // RUN SETTINGS
  real dc, dbfs, differential, amplitude, phase_step, sample, samples;
  integer bin = 23;
  integer points = 65536;
  integer settle = 4096;
  integer cycles = 65536;
  string bits_path;
  logic is_dc, is_sine, write_bits, keep_states;

  // RESULTS
  integer file, ones;
  real v1_sum, v1_square, v2_sum, v2_square, mean1, mean2;

  // SINE INPUT
  // amplitude and phase_step are the leading products of 10 ** (dbfs / 20) * (refp - refn) * sin(...)
  // and 2 pi bin n / points, taken once. Any other grouping rounds differently and changes the
  // bitstream. The sample count is kept as a real because Icarus converts an integer bit by bit.
  task next_sample;
    differential = amplitude * $sin(phase_step * sample / samples);
    inp = vdd / 2.0 + differential / 2.0;
    inn = vdd / 2.0 - differential / 2.0;
    sample += 1.0;
  endtask

  initial begin
    is_dc = $value$plusargs("dc=%f", dc);
    is_sine = $value$plusargs("dbfs=%f", dbfs);
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("cycles=%d", cycles));
    write_bits = $value$plusargs("bits=%s", bits_path);
    keep_states = $test$plusargs("states");
    void'($value$plusargs("vdd=%f", vdd));
    if (is_dc == is_sine) $fatal(1, "give either +dc=FRACTION or +dbfs=LEVEL");
    if (settle < 0 || cycles < 1) $fatal(1, "settle must be 0 or more and cycles 1 or more");

    refp = vdd;
    refn = 0.0;
    if (write_bits) begin
      file = $fopen(bits_path, "w");
      if (file == 0) $fatal(1, "cannot write %s", bits_path);
    end
    ones = 0;
    v1_sum = 0.0;
    v1_square = 0.0;
    v2_sum = 0.0;
    v2_square = 0.0;

    // CLOCK AND INPUT
    // The input for each cycle is set with the rising edge, so it is settled when the model takes
    // it at the falling edge. Icarus reads every variable through a slow lookup, so a DC input is
    // set once and the loops keep no index.
    if (is_dc) begin
      differential = dc * (refp - refn);
      inp = vdd / 2.0 + differential / 2.0;
      inn = vdd / 2.0 - differential / 2.0;
    end
    amplitude = 10.0 ** (dbfs / 20.0) * (refp - refn);
    phase_step = 2.0 * pi * bin;
    samples = points;
    sample = 0.0;
    repeat (settle) begin
      if (is_sine) next_sample();
      clk = 1'b1;
      #(half_period);
      clk = 1'b0;
      #(half_period);
    end
    repeat (cycles) begin
      if (is_sine) next_sample();
      clk = 1'b1;
      #(half_period);

      if (bitstream === 1'b1) ones++;
      if (write_bits) $fwrite(file, "%0d\n", bitstream);
      if (keep_states) begin
        v1_sum += dut.v1;
        v1_square += dut.v1 * dut.v1;
        v2_sum += dut.v2;
        v2_square += dut.v2 * dut.v2;
      end
      clk = 1'b0;
      #(half_period);
    end
    if (write_bits) $fclose(file);

    // SUMMARY
    // The states are taken at the end of phase 1, and their rms is about the mean.
    $display("ones = %0d", ones);
    $display("density = %.9f", 1.0 * ones / cycles);
    if (keep_states) begin
      mean1 = v1_sum / cycles;
      mean2 = v2_sum / cycles;
      $display("v1_mean_mv = %.4f", 1.0e3 * mean1);
      $display("v1_rms_mv = %.4f", 1.0e3 * $sqrt(v1_square / cycles - mean1 * mean1));
      $display("v2_mean_mv = %.4f", 1.0e3 * mean2);
      $display("v2_rms_mv = %.4f", 1.0e3 * $sqrt(v2_square / cycles - mean2 * mean2));
    end
    $finish;
  end

endmodule
