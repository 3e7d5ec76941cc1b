module binary_steer #(
  parameter CORNER = "tt"
) (
  input  wire       PD,
  input  wire [4:0] CODE,
  // currents in amperes, positive into the pin; IREF is a port, not a
  // parameter, so that a reference model can drive it
  input  real       IREF,
  output real       IOUT [3:0],
  output logic      READY = 1'b0
);
  timeunit 1ns;
  timeprecision 1ps;

  // CORNER is left untyped because Icarus 13 aborts on a comparison of a
  // string parameter with a literal of another length
  localparam int CORNER_INDEX = CORNER == "tt" ? 0 : CORNER == "slow" ? 1 : CORNER == "fast" ? 2 : -1;
  localparam int POINTS = 9;

  // wake-up table
  // READY after PD falls, in us, the later of a warm and a cold wake on the
  // wake bench, steer_core extracted and every other block on its schematic.
  // Codes 0, 16, 18 and 31 come from signoff sim of the wake bench on the
  // cells of commit 8f27460, codes 4, 7, 8, 12 and 24 from the same bench on
  // commit 233b242, whose cells differ from those only in a comment. The
  // step between codes 7 and 8 is the settle timer, which runs about three
  // times longer below code 8.
  function automatic int measured_code(input int point);
    case (point)
      0: return 0;
      1: return 4;
      2: return 7;
      3: return 8;
      4: return 12;
      5: return 16;
      6: return 18;
      7: return 24;
      default: return 31;
    endcase
  endfunction

  function automatic real measured_us(input int point);
    case (CORNER_INDEX)
      1: case (point)  // slow
        0: return 8.759;
        1: return 9.019;
        2: return 8.680;
        3: return 4.880;
        4: return 4.283;
        5: return 4.878;
        6: return 5.257;
        7: return 5.625;
        default: return 6.880;
      endcase
      2: case (point)  // fast
        0: return 5.443;
        1: return 5.975;
        2: return 6.282;
        3: return 3.571;
        4: return 3.464;
        5: return 4.301;
        6: return 4.221;
        7: return 4.020;
        default: return 4.869;
      endcase
      default: case (point)  // tt
        0: return 7.127;
        1: return 7.558;
        2: return 7.346;
        3: return 4.123;
        4: return 3.898;
        5: return 4.483;
        6: return 4.586;
        7: return 4.803;
        default: return 5.741;
      endcase
    endcase
  endfunction

  // code-change table
  // Time in us from a CODE step while awake until every output is within 1%
  // of its new value, 31 to 0 and 0 to 31, from make code-step (the code_step
  // bench, steer_core extracted and every other block on its schematic) on
  // the cells of commit 7663ae1. Smaller steps take the same time here, as
  // no bench has timed them.
  function automatic real step_us(input bit down);
    case (CORNER_INDEX)
      1: return down ? 3.766 : 3.818;  // slow
      2: return down ? 5.182 : 3.696;  // fast
      default: return down ? 3.934 : 3.622;  // tt
    endcase
  endfunction

  // linear in code between neighbouring measured codes
  function automatic real wake_us(input int code);
    int upper;
    real share;
    upper = 1;
    while (upper < POINTS - 1 && measured_code(upper) < code)
      upper++;
    share = real'(code - measured_code(upper - 1))
          / real'(measured_code(upper) - measured_code(upper - 1));
    return measured_us(upper - 1) + share * (measured_us(upper) - measured_us(upper - 1));
  endfunction

  function automatic real gain(input int code);
    return 2.0 ** (real'(code - 16) / 4.0);
  endfunction

  initial
    if (CORNER_INDEX < 0)
      $fatal(1, "binary_steer: CORNER must be tt, slow or fast, got '%s'", CORNER);

  event restart;
  logic waking = 1'b0;
  realtime wake_ns;
  event change;
  logic changing = 1'b0;
  realtime step_ns;
  int shown_code = 0;

  // pin decode
  // The reduction is used because $isunknown of a concatenation reads as
  // true inside an if in Icarus 13, whatever the bits.
  // Once READY is high a known CODE change leaves it high. The macro's READY
  // falls in a step from 31 to 0 (an open item). The outputs keep the
  // old gain for the code-change time and then step to the new one, and a
  // further change restarts that count.
  // Before READY rises a code step can drop the window flag and clear the
  // settle timer, so the count restarts from the change with the new code's
  // full wake-up time. No transistor run covers a code step during the
  // wake-up, so this is the slow case rather than a measured one.
  always begin
    if ((^{PD, CODE}) === 1'bx) begin
      $warning("binary_steer: PD or CODE unknown at %0.3f ns (PD %b, CODE %b), READY held low",
               $realtime, PD, CODE);
      READY = 1'b0;
      waking = 1'b0;
      -> restart;
    end else if (PD) begin
      READY = 1'b0;
      waking = 1'b0;
      -> restart;
    end else if (!READY) begin
      wake_ns = 1000.0 * wake_us(CODE);
      waking = 1'b1;
      -> restart;
    end else begin
      step_ns = 1000.0 * step_us(CODE < shown_code);
      changing = 1'b1;
      -> change;
    end
    @(PD, CODE);
  end

  // wake-up count
  always begin
    wait (waking);
    fork : count
      begin
        #(wake_ns);
        shown_code = CODE;
        READY = 1'b1;
        waking = 1'b0;
      end
      @(restart);
    join_any
    disable count;
  end

  // code-change count
  always begin
    wait (changing);
    fork : step
      begin
        #(step_ns);
        shown_code = CODE;
        changing = 1'b0;
      end
      @(change);
    join_any
    disable step;
  end

  // output sinks
  // the outputs step to their value as READY rises; the macro's are within
  // 1% of it before then
  always @*
    foreach (IOUT[branch])
      IOUT[branch] = READY ? gain(shown_code) * IREF : 0.0;
endmodule
