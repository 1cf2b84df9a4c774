// y = T(x), a block's measured DC transfer, linear between its points and past its ends
module rx_transfer
  import model_pkg::*;
#(
  parameter string BLOCK = "summer"
) (
  input  real x,
  output real y
);

  real start;
  real spacing;
  int  count;
  real values[];

  initial begin
    start = model_param({BLOCK, "_dc_start"});
    spacing = model_param({BLOCK, "_dc_step"});
    count = param_int({BLOCK, "_dc_length"});
    if (count < 2 || spacing <= 0.0)
      $fatal(1, "the DC transfer of %s needs two points or more on a rising grid", BLOCK);
    values = new[count];
    foreach (values[k]) values[k] = param_at({BLOCK, "_dc"}, k);
  end

  always_comb begin
    real position;
    int  index;
    position = (x - start) / spacing;
    if (position < 0.0)
      index = 0;
    else if (position >= real'(count - 1))
      index = count - 2;
    else
      index = $rtoi($floor(position));
    y = values[index] + (position - real'(index)) * (values[index + 1] - values[index]);
  end

endmodule
