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

  assign fire = dec | first;

  // registers take the falling edge of the strobe
  logic strobe_done;
  assign strobe_done = ~cc;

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

  // decisions
  always_ff @(posedge strobe_done or negedge pgood) begin
    if (!pgood) begin
      gear       <= GearReset;
      first      <= 1'b1;
      fired      <= 1'b1;
      range_held <= 1'b0;
    end else begin
      gear       <= gear_next;
      first      <= 1'b0;
      fired      <= fire;
      range_held <= range;
    end
  end

  // bank clocks
  // Each bank's registers see only the strobes of the half-period in which that bank
  // is loaded. The enable is latched while the strobe is high, so a run-clock edge
  // while the strobe is low can't make a clock edge.
  logic load_a, load_b;
  logic clock_a, clock_b;

  always_latch begin
    if (!strobe_done) begin
      load_a = ~ck;
      load_b = ck;
    end
  end

  assign clock_a = strobe_done & load_a;
  assign clock_b = strobe_done & load_b;

  // bank A is loaded while bank B transfers, and the other way round
  always_ff @(posedge clock_a or negedge pgood) begin
    if (!pgood) begin
      ena <= 4'b0000;
      r3a <= 1'b0;
    end else begin
      ena <= groups;
      r3a <= range;
    end
  end

  always_ff @(posedge clock_b or negedge pgood) begin
    if (!pgood) begin
      enb <= 4'b0000;
      r3b <= 1'b0;
    end else begin
      enb <= groups;
      r3b <= range;
    end
  end

  // the ring runs until RUN, and before RUN only while the loop asks for charge
  assign stop = (pgood & (run | ~fired)) | ov;

endmodule
