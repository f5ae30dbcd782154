// The logic benches' fixed-seed generator (xorshift32), included inside a module that
// declares the localparam SEED: bench/logic_tb.sv and bench/logic_reset.sv.
  logic [31:0] rng = SEED;
  function automatic logic [31:0] next_rand();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction
  function automatic logic [6:0] rand_code();
    logic [31:0] r;
    r = next_rand();
    return r[6:0];
  endfunction
