// Self-checking testbench of the sinc3 decimator against a direct 766-tap sum of the bitstream.
`timescale 1ns / 1ps

module decimator_testbench;

  localparam real PERIOD = 3906.25;        // ns, 256 kHz clock
  localparam real DECISION = 150.0;        // ns from the rising edge to a new bit
  localparam int RATIO = 256;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int LATENCY = 4;              // cycles from a word's newest bit to its register edge
  localparam int FILL = 4 * RATIO;         // cycles from the first bit after release to the first valid word
  localparam int REPORTED = 10;            // diagnostic lines of each kind

  // Both releases fall between clock edges, one with the clock high and one with it low.
  localparam int START_CYCLE = 2;
  localparam real START_OFFSET = 1371.3;   // ns after the rising edge
  localparam real ASSERT_OFFSET = 1371.3;
  localparam real RELEASE_OFFSET = 2718.3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic stream_bit = 1'b0;
  logic shadow_bit = 1'b0;
  logic [24:0] data, shadow_data;
  logic valid, shadow_valid;

  decimator dut (.clk(clk), .rst_n(rst_n), .\bit (stream_bit), .data(data), .valid(valid));

  // The shadow sees every bit before the mid-stream release inverted, so any word of its own
  // after that release that differs from the main one shows state that survived the reset.
  decimator shadow (.clk(clk), .rst_n(rst_n), .\bit (shadow_bit), .data(shadow_data),
                    .valid(shadow_valid));

  // SETTINGS
  string bits_path, words_path;
  int reset_cycle = 0;                     // 0: no reset in mid-stream
  int hold_cycles = 3;
  int words_file = 0;

  // STIMULUS AND REFERENCE
  int bits[$];
  longint kernel[TAPS];

  // STATE OF THE CHECK
  int cycle = 0;
  bit released = 1'b0;
  bit checking = 1'b0;
  bit shadow_compared = 1'b0;
  bit first_word_pending = 1'b0;
  int first_bit = 0;
  int release_cycle = -1;
  int words_compared = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int reported_failures = 0;
  int reported_unknowns = 0;
  logic [51:0] outputs;                    // data and valid of both instances
  bit expected;
  longint wanted;

  function automatic longint choose2(input longint n);
    return (n >= 2) ? n * (n - 1) / 2 : 0;
  endfunction

  // Tap j counts the ways of writing j as the sum of three integers from 0 to RATIO - 1, by
  // inclusion and exclusion over the ones that reach RATIO.
  task automatic make_kernel;
    longint total = 0;
    for (int j = 0; j < TAPS; j++) begin
      kernel[j] = choose2(j + 2) - 3 * choose2(j - RATIO + 2) + 3 * choose2(j - 2 * RATIO + 2);
      total += kernel[j];
    end
    if (total != longint'(RATIO) ** 3) $fatal(1, "kernel sums to %0d", total);
    for (int j = 0; j < TAPS; j++)
      if (kernel[j] != kernel[TAPS - 1 - j] || kernel[j] <= 0) $fatal(1, "kernel tap %0d is wrong", j);
  endtask

  task automatic read_bits(input string path);
    int file, character, line, value;
    bit have;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot read", path);
    line = 1;
    have = 1'b0;
    character = $fgetc(file);
    while (character != -1) begin
      if (character == "\n") begin
        if (!have) $fatal(1, "%s:%0d: not a bit", path, line);
        bits.push_back(value);
        have = 1'b0;
        line++;
      end else if ((character == "0" || character == "1") && !have) begin
        value = character - "0";
        have = 1'b1;
      end else begin
        $fatal(1, "%s:%0d: not a bit", path, line);
      end
      character = $fgetc(file);
    end
    if (have) bits.push_back(value);
    $fclose(file);
  endtask

  function automatic longint reference(input int newest);
    longint sum = 0;
    for (int j = 0; j < TAPS; j++) sum += kernel[j] * bits[newest - j];
    return sum;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (reported_failures < REPORTED) $display("failure: %s", message);
    reported_failures++;
  endtask

  // CLOCK, BITS AND RESET
  initial begin
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "give +bits=PATH");
    void'($value$plusargs("reset=%d", reset_cycle));
    void'($value$plusargs("hold=%d", hold_cycles));
    if ($value$plusargs("words=%s", words_path)) begin
      words_file = $fopen(words_path, "w");
      if (words_file == 0) $fatal(1, "%s: cannot write", words_path);
    end

    make_kernel();
    read_bits(bits_path);
    if (bits.size() < FILL + 2 * RATIO)
      $fatal(1, "%s: %0d bits, too few for one word", bits_path, bits.size());
    if (reset_cycle != 0 && (reset_cycle < START_CYCLE + FILL || hold_cycles < 1 ||
                             reset_cycle + hold_cycles + FILL >= bits.size()))
      $fatal(1, "reset at cycle %0d for %0d cycles leaves no word before or after it", reset_cycle,
             hold_cycles);

    fork
      forever begin
        clk = 1'b1;
        #(DECISION);
        stream_bit = (bits[cycle] != 0);
        shadow_bit = stream_bit ^ (reset_cycle != 0 && cycle <= reset_cycle + hold_cycles);
        #(PERIOD / 2.0 - DECISION);
        clk = 1'b0;
        #(PERIOD / 2.0);
        cycle++;
      end

      begin
        #(START_CYCLE * PERIOD + START_OFFSET);
        rst_n = 1'b1;
        released = 1'b1;
        checking = 1'b1;
        first_bit = START_CYCLE + 2;
        if (reset_cycle != 0) begin
          #((reset_cycle - START_CYCLE) * PERIOD + ASSERT_OFFSET - START_OFFSET);
          rst_n = 1'b0;
          released = 1'b0;
          #(hold_cycles * PERIOD + RELEASE_OFFSET - ASSERT_OFFSET);
          rst_n = 1'b1;
          released = 1'b1;
          release_cycle = reset_cycle + hold_cycles;
          first_bit = release_cycle + 2;
          first_word_pending = 1'b1;
        end
      end
    join_none
  end

  // OUTPUT CHECKS
  // Words are checked at the falling edge, half a cycle after the edge that registers them. The
  // release is synchronised on the second rising edge after rst_n rises, and the first bit taken
  // after it is the one of that edge's cycle.
  always @(negedge clk) begin
    if (checking) begin
      outputs = {data, valid, shadow_data, shadow_valid};
      if ($isunknown(outputs)) begin
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown_outputs++;
        if (reported_unknowns < REPORTED)
          $display("unknown: cycle %0d, data %b valid %b, shadow data %b valid %b", cycle, data, valid,
                   shadow_data, shadow_valid);
        reported_unknowns++;
      end

      expected = released && cycle >= first_bit + FILL && (cycle - first_bit) % RATIO == 0;
      if (expected) begin
        wanted = reference(cycle - LATENCY);
        if (first_word_pending) begin
          if (valid === 1'b1)
            $display("first word after reset: cycle %0d, data %0d, reference %0d", cycle, data, wanted);
          else $display("first word after reset: cycle %0d, data missing, reference %0d", cycle, wanted);
          first_word_pending = 1'b0;
        end
        if (valid !== 1'b1) begin
          fail($sformatf("cycle %0d, no valid word, reference %0d", cycle, wanted));
        end else begin
          words_compared++;
          if (words_file != 0) $fdisplay(words_file, "%0d", data);
          if (data !== 25'(wanted))
            fail($sformatf("cycle %0d, data %0d, reference %0d", cycle, data, wanted));
        end
      end else if (valid !== 1'b0) begin
        fail($sformatf("cycle %0d, valid %b where no word is due", cycle, valid));
      end

      if (release_cycle >= 0 && cycle > release_cycle) begin
        shadow_compared = 1'b1;
        if ({shadow_valid, shadow_data} !== {valid, data})
          fail($sformatf("cycle %0d, data %0d valid %b, but %0d valid %b from other bits before the reset",
                         cycle, data, valid, shadow_data, shadow_valid));
      end
    end

    if (cycle == bits.size() - 1) begin
      if (first_word_pending) fail("no word due after the reset in mid-stream");
      if (reset_cycle != 0 && !shadow_compared) fail("no cycle compared after the reset in mid-stream");
      if (words_file != 0) $fclose(words_file);
      $display("words_compared = %0d", words_compared);
      $display("failures = %0d", failures);
      $display("unknown_outputs = %0d", unknown_outputs);
      if (words_compared == 0) $fatal(1, "no words compared");
      $finish(0);
    end
  end

endmodule
