// Column slice for the routed-block test

// Every row cell of the library appears at least once: four hit paths of six
// HVINV_X1 each, a skewed pre-drive pair, HVTBUF_X4 and HVCOLDRV_X4 sharing the column bus,
// HVTBUF_X8 and HVCOLDRV_X8 sharing a second one, one HVHITLAT_X1 holding a hit, one HVTIE_X1
// on both outputs, one HVTAP_X1 and one fill of each width, since the flow's filler step may
// leave a width out.
module column_slice (hit, column, column_bus, column_bus_x8, hit_held, pull_up_n, pull_down_n, level_hi, level_lo);
  input [3:0] hit;
  output [3:0] column;
  output column_bus;
  output column_bus_x8;
  output hit_held;
  output pull_up_n;
  output pull_down_n;
  output level_hi;
  output level_lo;

  wire [4:0] path0;
  wire [4:0] path1;
  wire [4:0] path2;
  wire [4:0] path3;

  // Hit path 0
  HVINV_X1 path0_stage0 (.A(hit[0]), .Y(path0[0]));
  HVINV_X1 path0_stage1 (.A(path0[0]), .Y(path0[1]));
  HVINV_X1 path0_stage2 (.A(path0[1]), .Y(path0[2]));
  HVINV_X1 path0_stage3 (.A(path0[2]), .Y(path0[3]));
  HVINV_X1 path0_stage4 (.A(path0[3]), .Y(path0[4]));
  HVINV_X1 path0_stage5 (.A(path0[4]), .Y(column[0]));

  // Hit path 1
  HVINV_X1 path1_stage0 (.A(hit[1]), .Y(path1[0]));
  HVINV_X1 path1_stage1 (.A(path1[0]), .Y(path1[1]));
  HVINV_X1 path1_stage2 (.A(path1[1]), .Y(path1[2]));
  HVINV_X1 path1_stage3 (.A(path1[2]), .Y(path1[3]));
  HVINV_X1 path1_stage4 (.A(path1[3]), .Y(path1[4]));
  HVINV_X1 path1_stage5 (.A(path1[4]), .Y(column[1]));

  // Hit path 2
  HVINV_X1 path2_stage0 (.A(hit[2]), .Y(path2[0]));
  HVINV_X1 path2_stage1 (.A(path2[0]), .Y(path2[1]));
  HVINV_X1 path2_stage2 (.A(path2[1]), .Y(path2[2]));
  HVINV_X1 path2_stage3 (.A(path2[2]), .Y(path2[3]));
  HVINV_X1 path2_stage4 (.A(path2[3]), .Y(path2[4]));
  HVINV_X1 path2_stage5 (.A(path2[4]), .Y(column[2]));

  // Hit path 3
  HVINV_X1 path3_stage0 (.A(hit[3]), .Y(path3[0]));
  HVINV_X1 path3_stage1 (.A(path3[0]), .Y(path3[1]));
  HVINV_X1 path3_stage2 (.A(path3[1]), .Y(path3[2]));
  HVINV_X1 path3_stage3 (.A(path3[2]), .Y(path3[3]));
  HVINV_X1 path3_stage4 (.A(path3[3]), .Y(path3[4]));
  HVINV_X1 path3_stage5 (.A(path3[4]), .Y(column[3]));

  // Pre-drive pair on hit path 3
  HVINVHT_X1 predrive_up (.A(path3[4]), .Y(pull_up_n));
  HVINVLT_X1 predrive_down (.A(path3[4]), .Y(pull_down_n));

  // Column bus: hit[1] and its inverse enable one driver each
  HVTBUF_X4 bus_drive_a (.A(path0[4]), .EN(hit[1]), .Z(column_bus));
  HVCOLDRV_X4 bus_drive_b (.A(path2[4]), .EN(path1[0]), .Z(column_bus));

  // Second column bus: hit[3] and its inverse enable one driver each
  HVTBUF_X8 bus_drive_c (.A(path1[4]), .EN(hit[3]), .Z(column_bus_x8));
  HVCOLDRV_X8 bus_drive_d (.A(path3[2]), .EN(path3[0]), .Z(column_bus_x8));

  // Hit latch: hit[0] is held while path0[1] is low, and hit[2] low clears it
  HVHITLAT_X1 hit_latch (.D(hit[0]), .G(path0[1]), .RN(hit[2]), .Q(hit_held));

  // Tie levels
  HVTIE_X1 levels (.HI(level_hi), .LO(level_lo));

  // Tap and one fill of each width
  HVTAP_X1 tap ();
  HVFILL_X1 fill_x1 ();
  HVFILL_X2 fill_x2 ();
  HVFILL_X4 fill_x4 ();
endmodule
