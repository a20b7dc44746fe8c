  // reset value of the logic
  localparam logic [6:0] RESET_WINDOW = 7'b0000111;
  localparam int RESET_COUNT = 3;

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

  // The logic is still in reset at the edge that releases it, and the first phi2 after
  // that edge uses units 0 to 2 with the pointer at 0.
  task automatic reset_reference;
    start = 0;
    count = RESET_COUNT;
    for (int i = 0; i < 7; i++) uses[i] = (i < RESET_COUNT);
  endtask
