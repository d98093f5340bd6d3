// d_cosim gives the first node of each list to the most significant bit, and
// the Verilator shim sets bits through an int, so each vector stays within 32 bits
module davric_cosim (
    input  logic [11:0] in_vec,
    output logic [30:0] out_vec
);

  logic       clk, rst_n, cmp_hi, cmp_lo;
  logic [1:0] cal_pairs, test_force_value;
  logic [3:0] test_force_cycle;

  assign {clk, rst_n, cmp_hi, cmp_lo, cal_pairs, test_force_cycle, test_force_value} = in_vec;

  davric_ctrl ctrl (
      .clk(clk),
      .rst_n(rst_n),
      .cal_pairs(cal_pairs),
      .test_force_cycle(test_force_cycle),
      .test_force_value(test_force_value),
      .cmp_hi(cmp_hi),
      .cmp_lo(cmp_lo),
      .m_idle(out_vec[30]),
      .m_sample(out_vec[29]),
      .m_first(out_vec[28]),
      .m_amp(out_vec[27]),
      .m_resamp(out_vec[26]),
      .m_stop(out_vec[25]),
      .dac_p(out_vec[24]),
      .dac_z(out_vec[23]),
      .dac_n(out_vec[22]),
      .cal(out_vec[21]),
      .ramp_reset(out_vec[20]),
      .ramp_hold(out_vec[19]),
      .dout(out_vec[18:9]),
      .dout_fine(out_vec[8:3]),
      .dout_valid(out_vec[2]),
      .cal_busy(out_vec[1]),
      .cal_fail(out_vec[0])
  );

  // the benches read beta from the simulation log when calibration ends
  logic busy_seen;
  always_ff @(posedge clk) begin
    busy_seen <= out_vec[1];
    if (busy_seen && !out_vec[1])
      $display("beta = %.7f", real'(ctrl.beta) / 262144.0);
  end

endmodule
