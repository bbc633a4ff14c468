# String case statements in the Icarus model

The first build of the model chose the bench mode and the parameter names with case statements on SystemVerilog strings. Icarus compiled them, but vvp stopped each comparison with "%cmp/u operand width mismatch" and the bench fell back to its default ramp, so an input-list run wrote a ramp record. Both now use if and else chains of string equality, which Icarus evaluates correctly, and a parameter file with an unknown name stops the run.
