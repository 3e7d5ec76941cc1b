module binary_steer_tb;
  timeunit 1ns;
  timeprecision 1ps;

  localparam int CORNERS = 3;
  localparam realtime SAMPLE_NS = 10.0;
  localparam realtime TOLERANCE_NS = 1.0;
  localparam realtime LONGEST_WAKE_NS = 12000.0;
  localparam realtime LONGEST_STEP_NS = 6000.0;

  logic PD = 1'b1;
  logic [4:0] CODE = 5'd16;
  real IREF = 5e-6;

  wire ready_tt, ready_slow, ready_fast;
  real iout_tt [3:0];
  real iout_slow [3:0];
  real iout_fast [3:0];

  binary_steer #(.CORNER("tt")) dut_tt (
    .PD(PD), .CODE(CODE), .IREF(IREF), .IOUT(iout_tt), .READY(ready_tt));
  binary_steer #(.CORNER("slow")) dut_slow (
    .PD(PD), .CODE(CODE), .IREF(IREF), .IOUT(iout_slow), .READY(ready_slow));
  binary_steer #(.CORNER("fast")) dut_fast (
    .PD(PD), .CODE(CODE), .IREF(IREF), .IOUT(iout_fast), .READY(ready_fast));

  int checks = 0;
  int failures = 0;
  int samples = 0;
  int unknown_outputs = 0;
  int unknown_inputs = 0;

  function automatic string corner_name(input int corner);
    case (corner)
      0: return "tt";
      1: return "slow";
      default: return "fast";
    endcase
  endfunction

  function automatic logic ready_of(input int corner);
    case (corner)
      0: return ready_tt;
      1: return ready_slow;
      default: return ready_fast;
    endcase
  endfunction

  function automatic real iout_of(input int corner, input int branch);
    case (corner)
      0: return iout_tt[branch];
      1: return iout_slow[branch];
      default: return iout_fast[branch];
    endcase
  endfunction

  // READY after PD falls on the wake bench, in us, at the codes it ran
  function automatic real measured_us(input int corner, input int code);
    case (corner)
      0: case (code)
           0: return 7.127;
           8: return 4.123;
           12: return 3.898;
           16: return 4.483;
           31: return 5.741;
           default: return -1.0;
         endcase
      1: case (code)
           0: return 8.759;
           8: return 4.880;
           12: return 4.283;
           16: return 4.878;
           31: return 6.880;
           default: return -1.0;
         endcase
      default: case (code)
           0: return 5.443;
           8: return 3.571;
           12: return 3.464;
           16: return 4.301;
           31: return 4.869;
           default: return -1.0;
         endcase
    endcase
  endfunction

  // code 10 lies halfway between the measured codes 8 and 12
  function automatic real expected_us(input int corner, input int code);
    if (code == 10)
      return 0.5 * (measured_us(corner, 8) + measured_us(corner, 12));
    return measured_us(corner, code);
  endfunction

  function automatic real expected_gain(input int code);
    return $pow(2.0, (code - 16) / 4.0);
  endfunction

  // code-change time on the code_step bench, in us, 31 to 0 and 0 to 31
  function automatic real step_us(input int corner, input bit down);
    case (corner)
      0: return down ? 3.934 : 3.622;
      1: return down ? 3.766 : 3.818;
      default: return down ? 5.182 : 3.696;
    endcase
  endfunction

  function automatic bit shows(input int corner, input int code);
    real expected;
    expected = expected_gain(code) * IREF;
    for (int branch = 0; branch < 4; branch++)
      if ($abs(iout_of(corner, branch) - expected) > 1e-9 * expected)
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("failed: %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_asleep(input string where);
    for (int corner = 0; corner < CORNERS; corner++) begin
      check(ready_of(corner) === 1'b0,
            $sformatf("%s: READY %b at %s, expected 0", where, ready_of(corner), corner_name(corner)));
      for (int branch = 0; branch < 4; branch++)
        check(iout_of(corner, branch) == 0.0,
              $sformatf("%s: IOUT[%0d] %g A at %s, expected 0", where, branch,
                        iout_of(corner, branch), corner_name(corner)));
    end
  endtask

  task automatic check_outputs(input string where);
    real expected;
    expected = expected_gain(CODE) * IREF;
    for (int corner = 0; corner < CORNERS; corner++) begin
      check(ready_of(corner) === 1'b1,
            $sformatf("%s: READY %b at %s, expected 1", where, ready_of(corner), corner_name(corner)));
      for (int branch = 0; branch < 4; branch++)
        check($abs(iout_of(corner, branch) - expected) <= 1e-9 * expected,
              $sformatf("%s: IOUT[%0d] %g A at %s, expected %g A", where, branch,
                        iout_of(corner, branch), corner_name(corner), expected));
    end
  endtask

  // READY rise times
  realtime origin;
  realtime rise [CORNERS];
  int rises [CORNERS];

  task automatic clear_rises();
    origin = $realtime;
    for (int corner = 0; corner < CORNERS; corner++) begin
      rise[corner] = -1.0;
      rises[corner] = 0;
    end
  endtask

  always @(posedge ready_tt) begin rises[0]++; rise[0] = $realtime - origin; end
  always @(posedge ready_slow) begin rises[1]++; rise[1] = $realtime - origin; end
  always @(posedge ready_fast) begin rises[2]++; rise[2] = $realtime - origin; end

  // READY falls while awake
  int falls [CORNERS];

  task automatic clear_falls();
    for (int corner = 0; corner < CORNERS; corner++)
      falls[corner] = 0;
  endtask

  task automatic check_no_falls(input string where);
    for (int corner = 0; corner < CORNERS; corner++)
      check(falls[corner] == 0,
            $sformatf("%s: READY fell %0d times at %s", where, falls[corner], corner_name(corner)));
  endtask

  always @(negedge ready_tt) falls[0]++;
  always @(negedge ready_slow) falls[1]++;
  always @(negedge ready_fast) falls[2]++;

  // the count starts at the last PD fall or code change, which the caller
  // makes at the time of clear_rises
  task automatic check_wake(input int code, input string where);
    real expected_ns;
    #(LONGEST_WAKE_NS);
    for (int corner = 0; corner < CORNERS; corner++) begin
      expected_ns = 1000.0 * expected_us(corner, code);
      check(rises[corner] == 1,
            $sformatf("%s: READY rose %0d times at %s, expected once", where, rises[corner],
                      corner_name(corner)));
      check($abs(rise[corner] - expected_ns) <= TOLERANCE_NS,
            $sformatf("%s: READY rose %0.3f ns after the start at %s, expected %0.3f ns", where,
                      rise[corner], corner_name(corner), expected_ns));
    end
    check_outputs(where);
  endtask

  // the outputs hold the old code until the code-change time after the
  // last change, then show the new one
  task automatic check_step(input int corner, input int old_code, input int new_code, input bit down,
                            input string where);
    realtime step_ns;
    step_ns = 1000.0 * step_us(corner, down);
    #(step_ns - TOLERANCE_NS);
    check(shows(corner, old_code),
          $sformatf("%s: outputs left code %0d before %0.3f ns at %s", where, old_code, step_ns,
                    corner_name(corner)));
    #(2 * TOLERANCE_NS);
    check(shows(corner, new_code),
          $sformatf("%s: outputs not at code %0d %0.3f ns after the change at %s", where, new_code,
                    step_ns, corner_name(corner)));
  endtask

  task automatic check_steps(input int old_code, input int new_code, input string where);
    fork
      check_step(0, old_code, new_code, new_code < old_code, where);
      check_step(1, old_code, new_code, new_code < old_code, where);
      check_step(2, old_code, new_code, new_code < old_code, where);
    join
  endtask

  task automatic code_step(input int old_code, input int new_code);
    string where;
    where = $sformatf("code %0d to %0d while awake", old_code, new_code);
    CODE = old_code[4:0];
    #(LONGEST_STEP_NS);
    clear_falls();
    CODE = new_code[4:0];
    check_steps(old_code, new_code, where);
    #(LONGEST_STEP_NS);
    check_no_falls(where);
    check_outputs(where);
  endtask

  task automatic wake_at(input int code);
    PD = 1'b1;
    #200;
    CODE = code[4:0];
    #200;
    check_asleep($sformatf("power-down at code %0d", code));
    clear_rises();
    PD = 1'b0;
    check_wake(code, $sformatf("wake-up at code %0d", code));
  endtask

  // unknown and floating outputs, sampled from time zero
  initial begin
    forever begin
      for (int corner = 0; corner < CORNERS; corner++) begin
        samples++;
        if (ready_of(corner) !== 1'b0 && ready_of(corner) !== 1'b1)
          unknown_outputs++;
        for (int branch = 0; branch < 4; branch++) begin
          samples++;
          if (iout_of(corner, branch) != iout_of(corner, branch))
            unknown_outputs++;
        end
      end
      #(SAMPLE_NS);
    end
  end

  initial begin
    #5ms;
    $fatal(1, "binary_steer_tb: time-out");
  end

  initial begin
    // power-down from time zero, every code
    #1000;
    check_asleep("power-down from time zero");
    for (int code = 0; code < 32; code++) begin
      CODE = code[4:0];
      #20;
      check_asleep($sformatf("power-down at code %0d", code));
    end

    // wake-up time against code and corner
    wake_at(0);
    wake_at(31);
    wake_at(10);
    wake_at(16);

    // code steps while awake, and a second change during the count
    code_step(31, 0);
    code_step(0, 31);
    clear_falls();
    #2000;
    CODE = 5'd0;
    #2000;
    CODE = 5'd16;
    check_steps(31, 16, "code 31 to 0, then to 16 at 2 us");
    #(LONGEST_STEP_NS);
    check_no_falls("code 31 to 0, then to 16 at 2 us");

    // every code while awake; READY stays high through code changes
    clear_falls();
    for (int code = 0; code < 32; code++) begin
      CODE = code[4:0];
      #(LONGEST_STEP_NS);
      check_outputs($sformatf("awake at code %0d", code));
    end
    IREF = 4e-6;
    #20;
    check_outputs("awake at IREF 4 uA");
    CODE = 5'd0;
    #(LONGEST_STEP_NS);
    check_outputs("awake at IREF 4 uA, code 0");
    IREF = 5e-6;
    CODE = 5'd16;
    #(LONGEST_STEP_NS);
    check_no_falls("every code while awake");

    // PD clears READY at once
    PD = 1'b1;
    #0.001;
    check_asleep("1 ps after PD rises");

    // a 100 ns PD pulse re-arms the wake-up
    wake_at(16);
    PD = 1'b1;
    #100;
    clear_rises();
    PD = 1'b0;
    check_wake(16, "wake-up after a 100 ns PD pulse");

    // PD during the wake-up
    PD = 1'b1;
    #200;
    PD = 1'b0;
    #2000;
    PD = 1'b1;
    clear_rises();
    #(LONGEST_WAKE_NS);
    check(rises[0] + rises[1] + rises[2] == 0, "READY rose with PD high after a cut wake-up");
    check_asleep("PD high since 2 us into the wake-up");
    PD = 1'b0;
    #2000;
    PD = 1'b1;
    #100;
    clear_rises();
    PD = 1'b0;
    check_wake(16, "wake-up after a 100 ns PD pulse 2 us into the wake-up");

    // a code change before READY rises restarts the count
    wake_at(0);
    PD = 1'b1;
    #200;
    CODE = 5'd16;
    PD = 1'b0;
    #2000;
    clear_rises();
    CODE = 5'd31;
    check_wake(31, "code 16 to 31 at 2 us into the wake-up");

    // unknown and floating inputs
    PD = 1'bx;
    unknown_inputs++;
    #0.001;
    check_asleep("PD unknown");
    clear_rises();
    PD = 1'b0;
    check_wake(31, "wake-up after PD unknown");

    PD = 1'bz;
    unknown_inputs++;
    #0.001;
    check_asleep("PD floating");
    clear_rises();
    PD = 1'b0;
    check_wake(31, "wake-up after PD floating");

    CODE[3] = 1'bx;
    unknown_inputs++;
    #0.001;
    check_asleep("CODE[3] unknown");
    clear_rises();
    CODE[3] = 1'b1;
    check_wake(31, "wake-up after CODE[3] unknown");

    CODE[0] = 1'bz;
    unknown_inputs++;
    #0.001;
    check_asleep("CODE[0] floating");
    clear_rises();
    CODE = 5'd16;
    check_wake(16, "wake-up after CODE[0] floating");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("warnings_expected = %0d", unknown_inputs * CORNERS);
    $finish;
  end
endmodule
