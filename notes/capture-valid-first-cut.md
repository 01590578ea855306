# Controller split: valid set and cleared at one falling edge kept an old valid through a pd

Seen: the first cut of the split's valid (rtl/knotrow_ctrl_aon.sv) was one flop on the falling edge, set from g_done
and cleared from the accept strobe, both gated by iso_n. Worked by hand against tests/ctrl_tb.sv's abort sweep: a pd
in the half cycle after an accepting edge cuts iso_n before the clear reaches the flop, and valid stays 1 with the
previous response after a start that was accepted. The datasheet says valid is 0 once a start is accepted.
Cause: moving the whole flop to the falling edge delayed the clear by half a cycle along with the set.
Fix: valid is a double-edge register, v_rise ^ v_fall: v_rise clears it at the accepting (rising) edge as before,
v_fall sets it at the falling edge after the capture edge; one flop moves at a time, so the XOR cannot glitch. The
abort sweep (pd at every half cycle) and the capture sweep (pd in 50 ps steps across the capture edge and the
falling edge after it) pass.
