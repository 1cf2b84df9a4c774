// Parameters of the lane model, read once at start from the file of +params=FILE
package model_pkg;

  import "DPI-C" function real model_param(input string name);

  localparam longint STEPS_PER_UI = 16;
  localparam longint STEPS_PER_CLOCK = 2 * STEPS_PER_UI;
  localparam int MAX_ORDER = 8;

  function automatic int param_int(input string name);
    real value;
    value = model_param(name);
    if (value != real'($rtoi(value)))
      $fatal(1, "model parameter %s = %g is not a whole number", name, value);
    return $rtoi(value);
  endfunction

  function automatic real param_at(input string name, input int index);
    return model_param($sformatf("%s[%0d]", name, index));
  endfunction

  function automatic real param_at2(input string name, input int row, input int column);
    return model_param($sformatf("%s[%0d][%0d]", name, row, column));
  endfunction

  // A planted value on the command line (+NAME=VALUE) wins over the file.
  function automatic real param_planted(input string name);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return model_param(name);
  endfunction

  function automatic int check_order(input string name);
    int order;
    order = param_int(name);
    if (order < 1 || order > MAX_ORDER)
      $fatal(1, "model parameter %s = %0d is outside 1 to %0d", name, order, MAX_ORDER);
    return order;
  endfunction

  function automatic real dc_gain(input real b[MAX_ORDER + 1], input real a[MAX_ORDER + 1]);
    real numerator, denominator;
    numerator = 0.0;
    denominator = 0.0;
    for (int i = 0; i <= MAX_ORDER; i++) begin
      numerator += b[i];
      denominator += a[i];
    end
    return numerator / denominator;
  endfunction

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? int'(code) - 64 : int'(code);
  endfunction

  function automatic longint wrap(input longint value, input longint period);
    longint rest;
    rest = value % period;
    return rest < 0 ? rest + period : rest;
  endfunction

endpackage
