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

  logic [2:0] gear, gear_next;
  logic       first;
  logic       fired;
  logic       range_held;
  logic       fire;
  logic [3:0] groups;
  logic       r3a_held, r3b_held;

  assign fire = dec | first;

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

  // groups of 1, 1, 2 and 4 units
  assign groups = fire ? {gear_next, 1'b1} : 4'b0000;

  // Every register takes the end of the strobe, when DEC has resolved. The bank that
  // starts at this CLK edge gets the decision, and the other bank, whose lines the clock
  // generator has already dropped with the edge, is cleared so that it can't fire on a
  // stale enable at its next edge. A bank's ratio is updated only while it rests.
  logic strobe_done;
  assign strobe_done = ~cc;

  always_ff @(posedge strobe_done or negedge pgood) begin
    if (!pgood) begin
      gear       <= GearReset;
      first      <= 1'b1;
      fired      <= 1'b1;
      range_held <= 1'b0;
      ena        <= 4'b0000;
      enb        <= 4'b0000;
      r3a_held   <= 1'b0;
      r3b_held   <= 1'b0;
    end else begin
      gear       <= gear_next;
      first      <= 1'b0;
      fired      <= fire;
      range_held <= range;
      if (ck || first) r3b_held <= range;
      if (!ck || first) r3a_held <= range;
      if (ck) begin
        ena <= groups;
        enb <= 4'b0000;
      end else begin
        enb <= groups;
        ena <= 4'b0000;
      end
    end
  end

  // the strap is valid before PGOOD, so the first packet takes it directly
  assign r3a = first ? range : r3a_held;
  assign r3b = first ? range : r3b_held;

  // cold start runs until the first decision after PGOOD, and again whenever PGOOD falls
  assign stop = (pgood & (run | ~first)) | ov;

endmodule
