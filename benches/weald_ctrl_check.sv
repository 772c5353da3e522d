`timescale 1ns / 1ns

// co-simulation wrapper of the controller, testbench side only
module weald_ctrl_check (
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
    output logic       stop,
    output logic       unknown,
    output logic [1:0] gear_changes,
    output logic [3:0] port_changes
);

  weald_ctrl ctrl (
      .cc(cc),
      .ck(ck),
      .dec(dec),
      .pgood(pgood),
      .run(run),
      .range(range),
      .ov(ov),
      .ena(ena),
      .enb(enb),
      .r3a(r3a),
      .r3b(r3b),
      .stop(stop)
  );

  // The bridge drives an unknown output low, which would hide a controller that left
  // reset with part of its state unset, so any unknown output while PGOOD is high is flagged.
  assign unknown = (pgood !== 1'b0) && $isunknown({ena, enb, r3a, r3b, stop});

  // supply charge events
  // The bench draws the core's measured charge for every bit below that changed since the
  // strobe began. The gear is read inside the RTL because its steps cost the most and are not
  // seen at the ports while the banks skip. The counts settle in zero time after CC falls,
  // since the co-simulation does not run the model between input events.
  logic [2:0]  gear_seen;
  logic [11:0] port, port_seen;

  assign port = {ena, enb, r3a, r3b, stop, dec};

  initial begin
    gear_seen = '0;
    port_seen = '0;
  end

  always @(posedge cc) begin
    gear_seen = ctrl.gear;
    port_seen = port;
  end

  assign gear_changes = 2'($countones(ctrl.gear ^ gear_seen));
  assign port_changes = 4'($countones(port ^ port_seen));

endmodule
