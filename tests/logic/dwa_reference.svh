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
