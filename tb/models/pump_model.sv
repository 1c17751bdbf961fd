// Charge pump model

`timescale 1ns/1fs

module pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] divm,
  output real        i_int,
  output real        i_prop
);
  `include "model_params.svh"

  real int_current;
  real prop_unit;
  int  segments;

  // Drive both pumps; UP sinks from the output and lowers VCTRL
  task automatic update();
    if (!$isunknown(divm))
      segments = divm + 4;
    i_int = int_current * (real'(dn) - real'(up));
    i_prop = segments * prop_unit * (real'(dn) - real'(up));
  endtask

  initial begin
    int_current = param("i_int");
    prop_unit = param("ip_unit");
    segments = 4;
    update();
  end

  always @(up or dn or divm)
    update();
endmodule
