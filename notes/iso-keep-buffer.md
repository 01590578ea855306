# Controller split: a kept iso_n wire cost a dangling buffer in the always-on part

Seen: the first synthesis of knotrow_ctrl_aon had a sg13g2_buf_1 from wake_done to a net iso_n that fed nothing; every
isolation gate took wake_done itself. It would leak asleep on vddc for no function (a buf_1 about 4 nA at ff_hot).
Cause: `(* keep *) wire iso_n = wake_done;` in rtl/knotrow_ctrl_aon.sv. A kept alias of another net is a second net to
Yosys, and `insbuf` (scripts/synth_ctrl.tcl) drives it through a buffer; the logic still read the first name.
Fix: iso_n is a plain alias (no keep). scripts/check_ctrl_netlist.py takes the isolation enable as the net wake_done,
which the proof of wake_done's clear in scripts/synth_ctrl.tcl names too.
