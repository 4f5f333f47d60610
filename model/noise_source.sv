package noise_source;

  // xorshift32 and Box-Muller, so the draws repeat from a seed in any simulator
  task automatic gaussian(inout int unsigned state, output real value);
    real u1;
    real u2;
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    u1 = (real'(state) + 1.0) / 4294967297.0;
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    u2 = (real'(state) + 1.0) / 4294967297.0;
    value = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endtask

  // a zero state would stay zero
  function automatic int unsigned seeded(input int unsigned seed, input int unsigned stream);
    seeded = seed * 32'd2654435761 + stream * 32'd40503 + 32'd1;
    if (seeded == 0)
      seeded = 32'd1;
  endfunction

endpackage
