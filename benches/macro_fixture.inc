* macro_fixture: knotrow_macro with chip-side drivers on its inputs and chip-side loads on its outputs.
* A bench defines a source NAME_src for every input; each reaches the pin through a kit buffer, as on chip.
* the levels above the leaf cells that signoff/knotrow.toml lists
.include ../cells/knotrow_array.spice
.include ../cells/knotrow_core.spice
.include ../cells/knotrow_logic_switch.spice
.include ../cells/knotrow_macro.spice
.include macro_pins.inc
