* knotrow_header: PMOS power switch vdd -> vddv with a slewed gate driver and MIM decap on vddv.
* sleep = 1: header off (gate at vdd). sleep comes from an always-on stdcell; the driver runs on vdd.
.subckt knotrow_header sleep vdd vddv vss
* stage 1, inverts sleep; its PMOS is off while asleep, so long L keeps its leakage near 0.2 nA at ff_hot
Xdrv1_p sleep_b sleep vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xdrv1_n sleep_b sleep vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* stage 2, drives the header gate. PMOS sized to turn the header off in under 1 ns (pd abort)
Xdrv2_p hdr_gate sleep_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* weak pull-down sets the turn-on slew: the Miller plateau on hdr_gate holds the inrush near
* 1.1 to 2.2 mA over the corners (header bench)
* A stack of minimum-L devices, not one long-L device: this kit's lv NMOS leaks more at long L
* (9.9 nA/um at L=0.3u against 1.9 nA/um at 0.13u, ff 85 C), and the stack leaks less again
Xdrv2_n1 hdr_gate sleep_b slew_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdrv2_n2 slew_1 sleep_b slew_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdrv2_n3 slew_2 sleep_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* header: L=0.3u minimises Ioff(ff_hot) x Ron(fs_hot) for this kit (3.1 nA.kohm per um against 11 at
* L=0.13u and 3.0 at 0.5u with 1.7x the gate area). W=24u: Ron x C(vddv) 0.55 ns at tt, 0.8 ns at
* fs_hot, and 11.7 nA asleep at ff_hot, under half the 25 nA design target (header bench).
* 12 fingers of 2u, drain (vddv) shared
Xheader vddv hdr_gate vdd vdd sg13_lv_pmos w=24u l=0.3u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
* decap: 2 x 0.5 pF MIM (18.26u square, 1.5 fF/um2) = 1.0 pF, charged from 0 V at every wake-up. Sized by the
* dip it leaves and what it feeds: with the domain's own capacitance (the 17.6 fF bitlines) the deepest dip (the
* read's restore) is 8.9 to 9.2 % at tt and 11.0 to 11.2 % at ff_hot, no deeper than 1.5 pF left with 22 fF
* bitlines, and the shorts, writes and reads hold at every corner; each 0.5 pF more costs 0.045 pJ a bit
* (notes/decap-sizing.md)
Xdecap_1 vddv vss cap_cmim w=18.26u l=18.26u
Xdecap_2 vddv vss cap_cmim w=18.26u l=18.26u
.ends knotrow_header
