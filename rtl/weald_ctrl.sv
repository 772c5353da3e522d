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

  logic       decided;
  logic       fired_a, fired_b;
  logic       r3a_held, r3b_held;
  logic [2:0] gear, gear_next;
  logic       first, fire, fired, range_held;

  assign first = ~decided;
  assign fire  = dec | first;

  // Strobes alternate between the banks, so the other bank holds the last decision, and
  // the ratio register of the bank now deciding took the strap at that strobe.
  assign fired      = fired_a | fired_b;
  assign range_held = ck ? r3a_held : r3b_held;

  // gear law
  always_comb begin
    gear_next = gear;
    if (!first) begin
      if (range != range_held)
        gear_next = range ? GearReload3 : GearReload2;
      else if (fire && fired && gear != 3'd7)
        gear_next = gear + 3'd1;
      else if (!fire && !fired && gear != 3'd0)
        gear_next = gear - 3'd1;
    end
  end

  // Each of these is clocked by CC NAND (input differs from output), so a register that
  // keeps its value sees no clock. None of their inputs depends on the register itself,
  // so an edge inside the strobe, as DEC settles, loads the value already held. The
  // gate cells are placed by hand because abc folds CC into the compare otherwise.
  logic [4:0] held, held_next, held_load, held_clk;

  assign held_next = {1'b1, ck & fire, ~ck & fire, range, range};
  assign held_load = {~decided,
                      (ck & fire) ^ fired_a,
                      (~ck & fire) ^ fired_b,
                      (ck | first) & (range ^ r3b_held),
                      (~ck | first) & (range ^ r3a_held)};

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : gen_gate
`ifdef SYNTHESIS
    sg13g2_nand2_1 gate (.A(held_load[bit_index]), .B(cc), .Y(held_clk[bit_index]));
`else
    assign held_clk[bit_index] = ~(cc & held_load[bit_index]);
`endif
  end

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : gen_held
    always_ff @(posedge held_clk[bit_index] or negedge pgood) begin
      if (!pgood) held[bit_index] <= 1'b0;
      else held[bit_index] <= held_next[bit_index];
    end
  end

  assign {decided, fired_a, fired_b, r3b_held, r3a_held} = held;

  // The gear input depends on the gear, so an edge inside the strobe could step it twice.
  // Its enable is therefore latched while CC is high and reaches the clock after CC falls.
  logic gear_open, gear_clk;

  always_latch begin
    if (cc) gear_open = gear_next != gear;
  end

`ifdef SYNTHESIS
  sg13g2_nor2b_1 gear_gate (.A(cc), .B_N(gear_open), .Y(gear_clk));
`else
  assign gear_clk = ~cc & gear_open;
`endif

  always_ff @(posedge gear_clk or negedge pgood) begin
    if (!pgood) gear <= GearReset;
    else gear <= gear_next;
  end

  // groups of 1, 1, 2 and 4 units on the bank that took the last decision
  assign ena = fired_a ? {gear, 1'b1} : 4'b0000;
  assign enb = fired_b ? {gear, 1'b1} : 4'b0000;

  // the strap is valid before PGOOD, so the first packet takes it directly
  assign r3a = first ? range : r3a_held;
  assign r3b = first ? range : r3b_held;

  // cold start runs until the first decision after PGOOD, and again whenever PGOOD falls
  assign stop = (pgood & (run | decided)) | ov;

endmodule
