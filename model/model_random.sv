// Seeded random numbers
`timescale 1ns / 1fs

package model_random;

  // expand a small seed into a nonzero state
  function automatic longint unsigned seeded(input longint seed);
    longint unsigned mixed;
    mixed = seed * 64'h9E3779B97F4A7C15 + 64'h632BE59BD9B4E019;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (mixed == 0) ? 64'h9E3779B97F4A7C15 : mixed;
  endfunction

  // advance a xorshift64* state and give a sample in (0, 1]
  // Tasks carry the state, because Icarus takes no inout argument on a function.
  task automatic uniform(inout longint unsigned state, output real sample);
    longint unsigned scrambled;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    scrambled = (state * 64'h2545F4914F6CDD1D) >> 11;
    sample = (real'(scrambled) + 1.0) / 9007199254740992.0;
  endtask

  // draw a unit Gaussian sample by Box-Muller
  task automatic gaussian(inout longint unsigned state, output real sample);
    real first, second;
    uniform(state, first);
    uniform(state, second);
    sample = $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endtask

endpackage
