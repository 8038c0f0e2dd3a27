// Settling of the auto-zeroed slicer, shared by the logic testbenches
// settled rises SETTLE_TIME after az falls, unless az has moved again since.
localparam real SETTLE_TIME = 2.0 * PERIOD - 100.0;

logic settled = 1'b0;
int   az_changes = 0;

task automatic settle(int change);
  #(SETTLE_TIME);
  if (change == az_changes) settled = 1'b1;
endtask

always @(az) begin
  az_changes++;
  settled = 1'b0;
  if (az === 1'b0) begin
    fork
      settle(az_changes);
    join_none
  end
end
