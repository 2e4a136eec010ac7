// munco_cal_cosim: munco_cal packed into one input and one output vector for ngspice's d_cosim
// (Verilator, built by `make cosim` into build/cosim/munco_cal_cosim.so).
//
// vlnggen lists a module's ports in its own order, so the wrapper offers exactly one input and
// one output vector. d_cosim maps the element list of an XSPICE instance onto a vector from its
// MSB down: the first element is bit [N-1]. An instance therefore reads, in this order,
//
//   a_cal [clk rst_n en q]
//   +     [d4 d3 d2 d1 d0 det_rst cmp_clk det_en done fail] fsm
//
//   in_v[3] clk     in_v[2] rst_n   in_v[1] en      in_v[0] q
//   out_v[9:5] d[4:0] (d4 first)    out_v[4] det_rst  out_v[3] cmp_clk
//   out_v[2] det_en   out_v[1] done   out_v[0] fail
`timescale 1ns / 1ps

module munco_cal_cosim (
    input  logic [3:0] in_v,
    output logic [9:0] out_v
);

  logic [4:0] d;
  logic det_rst, cmp_clk, det_en, done, fail;

  munco_cal u_cal (
      .clk    (in_v[3]),
      .rst_n  (in_v[2]),
      .en     (in_v[1]),
      .q      (in_v[0]),
      .d      (d),
      .det_rst(det_rst),
      .cmp_clk(cmp_clk),
      .det_en (det_en),
      .done   (done),
      .fail   (fail)
  );

  assign out_v = {d, det_rst, cmp_clk, det_en, done, fail};

endmodule
