# What Icarus 13 did not take in the timed model's wrapper and rule

Met while building model/knotrow_macro.sv and the pair-balance fight (Icarus Verilog 13.0, -g2012); each with the
form that stands in the model.

- `$isunknown({a, b})` on a concatenation returned 1 with every bit known (a one-bit or plain vector argument was
  right). The logic bench then failed on every wordline pulse ("unknown address"). Fix: a function `unknown(v)`,
  `(^v) === 1'bx`, in both modules.
- Timing checks (`$setup`, `$hold`, `$width`, `$period`, `$recovery`, `$removal`) are parsed and ignored ("Timing
  checks are not supported" with -gspecify, silently without). Fix: the specify block stays for simulators that run
  it, and the same checks are processes in knotrow_macro (parameter CHECKS = 1), which every simulator runs.
- `automatic int id = ...` inside a `fork ... join_none` of a static always block: "sorry: Overriding the default
  variable lifetime is not yet supported". The header's ramp is now a non-blocking assignment with an
  intra-assignment delay (`ramp_done <= #(vddv_ramp_ps) ramp_id`) that carries the ramp's number, so a later sleep
  edge supersedes it.
- A `string` module parameter: "Unable to bind variable PARAMS" where it was passed down. Fix: an untyped parameter
  holding the string.
- `localparam real X [6][4] = '{...}`: "unpacked array parameters are not supported yet". Fix: tasks that fill the
  arrays from a flat local array.
- `case (name)` on a string read by `$fscanf("%s")`: "%cmp/u operand width mismatch" at run time and every weight
  line refused. Fix: an `if` chain of `==`.
- `before` as a task argument's name in the hostile bench: a syntax error (a keyword to this parser); renamed.
