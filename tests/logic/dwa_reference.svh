  function automatic int ones(input logic [6:0] value);
    int n = 0;
    for (int i = 0; i < 7; i++) n += value[i];
    return n;
  endfunction

  function automatic logic [6:0] window(input int first, input int length);
    logic [6:0] w = 7'd0;
    for (int i = 0; i < length; i++) w[(first + i) % 7] = 1'b1;
    return w;
  endfunction

  // spread of the including module's use counts
  function automatic int use_spread();
    int low = uses[0];
    int high = uses[0];
    for (int i = 1; i < 7; i++) begin
      if (uses[i] < low) low = uses[i];
      if (uses[i] > high) high = uses[i];
    end
    return high - low;
  endfunction
