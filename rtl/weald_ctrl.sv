`timescale 1ns / 1ns

module weald_ctrl (
    input  logic       cc,
    input  logic       ck,
    input  logic       dec,
    input  logic       pgood,
    input  logic       run,
    input  logic       range,
    input  logic       ov,
    output logic [3:0] ena,
    output logic [3:0] enb,
    output logic       r3a,
    output logic       r3b,
    output logic       stop
);

  // gear holds units per decision minus one
  localparam logic [2:0] GearReset = 3'd3;
  localparam logic [2:0] GearReload3 = 3'd1;
  localparam logic [2:0] GearReload2 = 3'd3;

  logic decided, first, fire_n;
  logic fired_a, fired_b, fired_none;
  logic r3a_held, r3b_held, changed_a, changed_b, reload_n;
  logic [2:0] gear;

  // first decision
  // The first decision after PGOOD is always a fire, so decided is set as a decision
  // flop rises. It is a latch of two gates, and first falls only after the decision
  // flops have taken it.
`ifdef SYNTHESIS
  sg13g2_nor2_1 fired_none_gate (.A(fired_a), .B(fired_b), .Y(fired_none));
  sg13g2_nor2b_1 first_gate (.A(decided), .B_N(fired_none), .Y(first));
  sg13g2_nor2b_1 decided_gate (.A(first), .B_N(pgood), .Y(decided));
  sg13g2_nor2_1 fire_gate (.A(dec), .B(first), .Y(fire_n));
`else
  assign fired_none = ~(fired_a | fired_b);
  assign first = ~(decided | ~fired_none);
  assign decided = pgood & ~first;
  assign fire_n = ~(dec | first);
`endif

  // bank ratios
  // Each bank keeps its ratio in a latch that opens only during a strobe of the other
  // bank, and only while it differs from RANGE. The latch of the bank now deciding
  // therefore still holds RANGE as it was at the previous strobe, which is what the
  // reload compares against. Both latches follow RANGE until the first decision.
  assign changed_a = range ^ r3a_held;
  assign changed_b = range ^ r3b_held;

`ifdef SYNTHESIS
  logic open_a, open_b_n, gate_a, gate_b, reload_a_n, reload_b;
  sg13g2_nor2b_1 open_a_gate (.A(ck), .B_N(changed_a), .Y(open_a));
  sg13g2_a21o_1 gate_a_gate (.A1(open_a), .A2(cc), .B1(first), .X(gate_a));
  sg13g2_nand3_1 open_b_gate (.A(changed_b), .B(ck), .C(cc), .Y(open_b_n));
  sg13g2_nand2b_1 gate_b_gate (.A_N(first), .B(open_b_n), .Y(gate_b));
  sg13g2_dlhq_1 r3a_latch (.D(range), .GATE(gate_a), .Q(r3a_held));
  sg13g2_dlhq_1 r3b_latch (.D(range), .GATE(gate_b), .Q(r3b_held));

  // CK switches no node here while both latches match RANGE
  sg13g2_nand2_1 reload_a_gate (.A(ck), .B(changed_a), .Y(reload_a_n));
  sg13g2_nor2b_1 reload_b_gate (.A(ck), .B_N(changed_b), .Y(reload_b));
  sg13g2_nor2b_1 reload_gate (.A(reload_b), .B_N(reload_a_n), .Y(reload_n));
`else
  always_latch begin
    if (first | (cc & ~ck & changed_a)) r3a_held = range;
  end

  always_latch begin
    if (first | (cc & ck & changed_b)) r3b_held = range;
  end

  assign reload_n = ck ? ~changed_a : ~changed_b;
`endif

  assign r3a = r3a_held;
  assign r3b = r3b_held;

  // gear law
  // A step goes the way of the last decision, so the next gear is taken from that
  // decision alone and DEC only decides whether the step is taken. No step is taken
  // past 0 or 7.
  logic fired, reload, top, step, step_n;
  logic [2:0] gear_next;

  assign fired = ~fired_none;
  assign reload = decided & ~reload_n;
  assign top = fired ? (gear == 3'd7) : (gear == 3'd0);
  assign step = reload | (decided & ~(fire_n ^ fired_none) & ~top);

  always_comb begin
    if (reload) gear_next = range ? GearReload3 : GearReload2;
    else if (fired) gear_next = gear + 3'd1;
    else gear_next = gear - 3'd1;
  end

  // gear clock
  // The step is held in a latch of two gates from the end of the strobe to the next
  // strobe, because the step changes as the gear flops load. The clock therefore rises
  // once, as CC falls.
  logic shut, gear_clock;

`ifdef SYNTHESIS
  logic keep;
  sg13g2_inv_1 step_inv (.A(step), .Y(step_n));
  sg13g2_a21oi_1 shut_gate (.A1(step), .A2(cc), .B1(keep), .Y(shut));
  sg13g2_a21oi_1 keep_gate (.A1(step_n), .A2(cc), .B1(shut), .Y(keep));
  sg13g2_nor2_1 gear_gate (.A(shut), .B(cc), .Y(gear_clock));
`else
  assign step_n = ~step;

  always_latch begin
    if (cc) shut = step_n;
  end

  assign gear_clock = ~cc & ~shut;
`endif

  always_ff @(posedge gear_clock or negedge pgood) begin
    if (!pgood) gear <= GearReset;
    else gear <= gear_next;
  end

  // decision flops
  // Each is clocked by CC NAND (input differs from output). The input does not depend
  // on the flop, so an edge inside the strobe, as DEC settles, is corrected at the end
  // of the strobe.
  logic next_a, next_b, clock_a, clock_b;

`ifdef SYNTHESIS
  logic load_a, load_b;
  sg13g2_nor2b_1 next_a_gate (.A(fire_n), .B_N(ck), .Y(next_a));
  sg13g2_nor2_1 next_b_gate (.A(fire_n), .B(ck), .Y(next_b));
  sg13g2_xor2_1 load_a_gate (.A(next_a), .B(fired_a), .X(load_a));
  sg13g2_xor2_1 load_b_gate (.A(next_b), .B(fired_b), .X(load_b));
  sg13g2_nand2_1 clock_a_gate (.A(load_a), .B(cc), .Y(clock_a));
  sg13g2_nand2_1 clock_b_gate (.A(load_b), .B(cc), .Y(clock_b));
`else
  assign next_a = ck & ~fire_n;
  assign next_b = ~ck & ~fire_n;
  assign clock_a = ~(cc & (next_a ^ fired_a));
  assign clock_b = ~(cc & (next_b ^ fired_b));
`endif

  always_ff @(posedge clock_a or negedge pgood) begin
    if (!pgood) fired_a <= 1'b0;
    else fired_a <= next_a;
  end

  always_ff @(posedge clock_b or negedge pgood) begin
    if (!pgood) fired_b <= 1'b0;
    else fired_b <= next_b;
  end

  // groups of 1, 1, 2 and 4 units
  // The decision reaches the three larger groups of its bank through a delay cell, so
  // that those lines rise only after the gear has settled.
  logic fired_a_late, fired_b_late;

`ifdef SYNTHESIS
  sg13g2_dlygate4sd2_1 fired_a_delay (.A(fired_a), .X(fired_a_late));
  sg13g2_dlygate4sd2_1 fired_b_delay (.A(fired_b), .X(fired_b_late));
`else
  assign fired_a_late = fired_a;
  assign fired_b_late = fired_b;
`endif

  assign ena = {gear & {3{fired_a_late}}, fired_a};
  assign enb = {gear & {3{fired_b_late}}, fired_b};

  // cold start runs until the first decision after PGOOD, and again whenever PGOOD falls
  assign stop = (pgood & (run | decided)) | ov;

endmodule
