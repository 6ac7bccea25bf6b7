// TDC decoder testbench

`timescale 1ps / 1ps

module tdc_decoder_tb;

  `include "ckv_stimulus.svh"

  logic [111:0] q = '0;
  logic [6:0]   rise;
  logic         rise_valid;
  logic [6:0]   fall;
  logic         fall_valid;

  int checks = 0;
  int failures = 0;

  tdc_decoder dut (
    .q          (q),
    .rise       (rise),
    .rise_valid (rise_valid),
    .fall       (fall),
    .fall_valid (fall_valid)
  );

  real periods [6] = '{43.7, 48.0, 61.7, 80.0, 97.4, 103.8};
  real duties  [3] = '{0.45, 0.5, 0.55};

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("  FAIL %s", message);
    end
  endtask

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic decode(input logic [111:0] word);
    q = word;
    #1;
  endtask

  // Check one edge of a bubbled word against the clean index
  // When the bubble flips tap 0, the detector reads the other CKV phase and
  // the decoder takes the like edge one period earlier, which gives the same
  // CKV phase. That index is a whole number only to within half a stage.
  function automatic bit near(input int decoded, input bit valid, input int clean,
                              input real stages, input bit phase_flipped);
    if (!valid)
      return 0;
    if (phase_flipped)
      return $abs(decoded - (clean + 0.5 + stages)) <= 1.5;
    return decoded >= clean - 1 && decoded <= clean + 1;
  endfunction

  initial begin
    int words;
    int bubbles;
    int clean_misses;
    int bubble_misses;
    int flipped_cases;
    real worst_move;
    $display("TDC decoder testbench");

    // Clean words at every rising edge position
    $display("case clean words, every rising edge position, 6 periods, 3 duty cycles");
    words = 0;
    clean_misses = 0;
    bubbles = 0;
    bubble_misses = 0;
    flipped_cases = 0;
    worst_move = 0.0;
    foreach (periods[k]) begin
      foreach (duties[j]) begin
        real stages;
        real duty;
        real fall_position;
        stages = periods[k];
        duty = duties[j];

        // Keep the falling edge half a stage from a tap so that the index is exact
        fall_position = 0.5 - duty * stages;
        fall_position = fall_position - stages * $floor(fall_position / stages);
        check($abs(fall_position - $floor(fall_position) - 0.5) < 0.45,
              $sformatf("falling edge on a tap at %.1f stages", stages));

        for (int r = 0; r + 0.5 < stages && r <= 110; r++) begin
          logic [111:0] clean;
          int           expected_fall;
          bit           expect_fall;
          real          phase;

          // Place the rising edge half a stage before tap r
          phase = 100.0 + (r + 0.5) / stages;
          clean = tdc_word(phase, stages, duty);
          expected_fall = $rtoi($floor(r + 0.5 - duty * stages -
                          stages * $floor((r + 0.5 - duty * stages) / stages)));
          expect_fall = expected_fall <= 110;
          decode(clean);
          words = words + 1;
          if (!(rise_valid && rise == r && fall_valid == expect_fall &&
                (!expect_fall || fall == expected_fall))) begin
            clean_misses = clean_misses + 1;
            if (clean_misses <= 5)
              $display("  period %.1f duty %.2f rise %0d fall %0d: decoded %0d/%0d %0d/%0d",
                       stages, duty, r, expected_fall, rise, rise_valid, fall, fall_valid);
          end

          // Flip each tap beside the rising edge, then beside the falling edge
          for (int side = 0; side < 2; side++) begin
            int edge_index;
            edge_index = side == 0 ? r : expected_fall;
            if (side == 1 && !expect_fall)
              continue;
            for (int tap = edge_index - 1; tap <= edge_index + 2; tap++) begin
              logic [111:0] bubbled;
              bit           flipped;
              bit           rise_ok;
              bit           fall_ok;
              if (tap < 0 || tap > 111)
                continue;
              bubbled = clean;
              bubbled[tap] = !bubbled[tap];
              flipped = bubbled[0] != clean[0];
              decode(bubbled);
              bubbles = bubbles + 1;
              if (flipped)
                flipped_cases = flipped_cases + 1;
              rise_ok = near(rise, rise_valid, r, stages, flipped && side == 0);
              fall_ok = !expect_fall ||
                        near(fall, fall_valid, expected_fall, stages, flipped && side == 1);
              if (side == 0 && rise_valid && !flipped && distance(rise, r) > worst_move)
                worst_move = distance(rise, r);
              if (side == 1 && fall_valid && !flipped && distance(fall, expected_fall) > worst_move)
                worst_move = distance(fall, expected_fall);
              if (!(rise_ok && fall_ok)) begin
                bubble_misses = bubble_misses + 1;
                if (bubble_misses <= 10)
                  $display("  period %.1f duty %.2f rise %0d fall %0d, tap %0d flipped: decoded %0d/%0d %0d/%0d",
                           stages, duty, r, expected_fall, tap, rise, rise_valid, fall, fall_valid);
              end
            end
          end
        end
      end
    end
    $display("  %0d clean words, %0d decoded wrong", words, clean_misses);
    check(words > 1000, "too few clean words");
    check(clean_misses == 0, "clean word decoded wrong");

    $display("case one bubble on each tap beside every edge");
    $display("  %0d bubbled words (%0d flip tap 0), %0d edges moved more than one stage, largest move %.0f",
             bubbles, flipped_cases, bubble_misses, worst_move);
    check(bubbles > 4 * words, "too few bubbled words");
    check(flipped_cases > 0, "no bubble on tap 0");
    check(bubble_misses == 0, "a bubble moved an edge more than one stage");
    check(worst_move == 1.0, "largest move by one bubble not exactly one stage");

    // Rising edge at taps 40/41 with tap 42 bubbled reads 0 0 1 0 1 1 from tap 44 down
    $display("case rising edge at taps 40/41, tap 42 bubbled, 48-stage period");
    decode(tdc_word(100.0 + 40.5 / 48.0, 48.0, 0.5));
    check(rise_valid && rise == 40, "clean rising edge not at 40");
    q[42] = 1'b1;
    #1;
    $display("  word from tap 44 down %b, rise %0d", q[44:39], rise);
    check(q[44:39] == 6'b001011, "bubbled word not as specified");
    check(rise_valid && rise >= 40 && rise <= 41, "far edge taken");
    check(!(rise >= 80 && rise <= 96), "rising edge a whole period away");

    // Falling edge at taps 30/31 with tap 29 bubbled
    $display("case falling edge at taps 30/31, tap 29 bubbled, 48-stage period");
    decode(tdc_word(100.0 + 54.5 / 48.0, 48.0, 0.5));
    check(fall_valid && fall == 30, "clean falling edge not at 30");
    q[29] = 1'b1;
    #1;
    $display("  word from tap 32 down %b, fall %0d", q[32:27], fall);
    check(fall_valid && fall >= 29 && fall <= 31, "falling edge moved more than one stage");

    // Words without an edge
    $display("case constant words");
    decode('0);
    check(!rise_valid && !fall_valid, "edge found in an all-low word");
    decode('1);
    check(!rise_valid && !fall_valid, "edge found in an all-high word");
    decode(112'b1);
    $display("  tap 0 alone high: rise %0d/%0d fall %0d/%0d", rise, rise_valid, fall, fall_valid);
    check(rise_valid && rise == 0 && !fall_valid, "tap 0 alone high");

    $display("tdc_decoder checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

endmodule
