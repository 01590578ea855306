* knotrow_array: 16 columns between two dummy columns (knotrow_dummycolumn, the columns -1 and 16); column c takes wd
* when c is even and wdb when odd, so cell (r, c) is written wd ^ c[0]. Drawn: layout/knotrow_array.tcl.
.include knotrow_column.spice
.include knotrow_dummycolumn.spice
.subckt knotrow_array wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd wdb saen sa_out_0 sa_out_1 sa_out_2 sa_out_3 sa_out_4 sa_out_5 sa_out_6 sa_out_7 sa_out_8 sa_out_9 sa_out_10 sa_out_11 sa_out_12 sa_out_13 sa_out_14 sa_out_15 vddv vss
XCOL0 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_0 vddv vss knotrow_column
XCOL1 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_1 vddv vss knotrow_column
XCOL2 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_2 vddv vss knotrow_column
XCOL3 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_3 vddv vss knotrow_column
XCOL4 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_4 vddv vss knotrow_column
XCOL5 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_5 vddv vss knotrow_column
XCOL6 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_6 vddv vss knotrow_column
XCOL7 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_7 vddv vss knotrow_column
XCOL8 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_8 vddv vss knotrow_column
XCOL9 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_9 vddv vss knotrow_column
XCOL10 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_10 vddv vss knotrow_column
XCOL11 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_11 vddv vss knotrow_column
XCOL12 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_12 vddv vss knotrow_column
XCOL13 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_13 vddv vss knotrow_column
XCOL14 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd saen sa_out_14 vddv vss knotrow_column
XCOL15 wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb saen sa_out_15 vddv vss knotrow_column
* the end columns, as columns -1 (wdb) and 16 (wd), after the 16 so that the columns' mismatch draws come first
XDUML wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wdb vddv vss knotrow_dummycolumn
XDUMR wl_0 wl_1 wl_2 wl_3 wl_4 wl_5 wl_6 wl_7 wl_8 wl_9 wl_10 wl_11 wl_12 wl_13 wl_14 wl_15 preb eqb wen wd vddv vss knotrow_dummycolumn
* The wordlines, preb, eqb, wen and saen run on Metal3 across each drawn column and both dummies and join by abutment;
* wd and wdb on Metal5 across the periphery: every wire is in the array's extraction.
.ends knotrow_array
