/* a garbled view: the library group cut off inside a pin, and a line that is no Liberty */
library(knotrow_macro_slow) {
  time_unit : "1ns";
  cell("knotrow_macro") {
    pin("clk") {
      direction : input;
      clock : true
    pin("start") {{ direction ;
