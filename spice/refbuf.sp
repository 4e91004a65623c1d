* Damtap reference buffer and splitter

.subckt refbuf refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune b0 b1 b2 vdd vss

* The input, split and inner chain inverters are sized 3:2 (PMOS:NMOS),
* which keeps their thresholds within 12 mV of mid-supply at every corner, so
* the input duty cycle passes through nearly unchanged.

* input stage and split
Nin_p input refin vdd vdd pmos_lvt l=20n nfin=3
Nin_n input refin vss vss nmos_lvt l=20n nfin=2
Nsplit_p split input vdd vdd pmos_lvt l=20n nfin=3
Nsplit_n split input vss vss nmos_lvt l=20n nfin=2

* ref chain from input
Nref1_p ref1 input vdd vdd pmos_lvt l=20n nfin=3
Nref1_n ref1 input vss vss nmos_lvt l=20n nfin=2
Nref2_p ref2 ref1 vdd vdd pmos_lvt l=20n nfin=6
Nref2_n ref2 ref1 vss vss nmos_lvt l=20n nfin=4
* 12:18 times the rise of ref0 against the fall of refx0 so that stage 1
* has the least offset to pass on. With three tap buffers on ref and refx,
* elements 1 and 2 lie at most 0.27 ps from the rest at ss and 0.25 ps at ff,
* against 0.34 ps at ss with 12:16 and 0.28 ps at ff with 12:20 (line input
* bench at each corner's cycles-run band and vtune).
Nref3_p ref0 ref2 vdd vdd pmos_lvt l=20n nfin=12
Nref3_n ref0 ref2 vss vss nmos_lvt l=20n nfin=18

* refx chain from split, the same three stages
Nrefx1_p refx1 split vdd vdd pmos_lvt l=20n nfin=3
Nrefx1_n refx1 split vss vss nmos_lvt l=20n nfin=2
Nrefx2_p refx2 refx1 vdd vdd pmos_lvt l=20n nfin=6
Nrefx2_n refx2 refx1 vss vss nmos_lvt l=20n nfin=4
Nrefx3_p refx0 refx2 vdd vdd pmos_lvt l=20n nfin=12
Nrefx3_n refx0 refx2 vss vss nmos_lvt l=20n nfin=18

* cross-coupled pairs
* The inner pairs are as strong as the stage that drives them. They pull out
* the one-inverter lead of the ref chain, and the output pair trims the rest.
Npair1a_p refx1 ref1 vdd vdd pmos_lvt l=20n nfin=3
Npair1a_n refx1 ref1 vss vss nmos_lvt l=20n nfin=2
Npair1b_p ref1 refx1 vdd vdd pmos_lvt l=20n nfin=3
Npair1b_n ref1 refx1 vss vss nmos_lvt l=20n nfin=2
Npair2a_p refx2 ref2 vdd vdd pmos_lvt l=20n nfin=6
Npair2a_n refx2 ref2 vss vss nmos_lvt l=20n nfin=4
Npair2b_p ref2 refx2 vdd vdd pmos_lvt l=20n nfin=6
Npair2b_n ref2 refx2 vss vss nmos_lvt l=20n nfin=4
Npair3a_p refx0 ref0 vdd vdd pmos_lvt l=20n nfin=3
Npair3a_n refx0 ref0 vss vss nmos_lvt l=20n nfin=2
Npair3b_p ref0 refx0 vdd vdd pmos_lvt l=20n nfin=3
Npair3b_n ref0 refx0 vss vss nmos_lvt l=20n nfin=2

* element stages
* The inverter edge differs from a tap's, mostly in where the rise of one
* side crosses the fall of the other. Each element passes on about -0.6 of
* that offset (line input bench), so four stages bring element 1 within
* 0.3 ps of the rest. They run on the line's own vtune and band, so their
* edges track the line's at every corner and operating point.
xstage1 ref0 refx0 s1p s1n vtune b0 b1 b2 vdd vss delay_element
xstage2 s1p s1n s2p s2n vtune b0 b1 b2 vdd vss delay_element
xstage3 s2p s2n s3p s3n vtune b0 b1 b2 vdd vss delay_element
xstage4 s3p s3n ref refx vtune b0 b1 b2 vdd vss delay_element

* tap loads of stages 1 to 3: two tap buffers a side, each driving one standard gate
xs1p_a s1p s1p_a vdd vss tap_buffer
xs1p_a_load s1p_a s1p_a_sink vdd vss inv
xs1p_b s1p s1p_b vdd vss tap_buffer
xs1p_b_load s1p_b s1p_b_sink vdd vss inv
xs1n_a s1n s1n_a vdd vss tap_buffer
xs1n_a_load s1n_a s1n_a_sink vdd vss inv
xs1n_b s1n s1n_b vdd vss tap_buffer
xs1n_b_load s1n_b s1n_b_sink vdd vss inv
xs2p_a s2p s2p_a vdd vss tap_buffer
xs2p_a_load s2p_a s2p_a_sink vdd vss inv
xs2p_b s2p s2p_b vdd vss tap_buffer
xs2p_b_load s2p_b s2p_b_sink vdd vss inv
xs2n_a s2n s2n_a vdd vss tap_buffer
xs2n_a_load s2n_a s2n_a_sink vdd vss inv
xs2n_b s2n s2n_b vdd vss tap_buffer
xs2n_b_load s2n_b s2n_b_sink vdd vss inv
xs3p_a s3p s3p_a vdd vss tap_buffer
xs3p_a_load s3p_a refl_b vdd vss inv
xs3p_b s3p s3p_b vdd vss tap_buffer
xs3p_b_load s3p_b s3p_b_sink vdd vss inv
xs3n_a s3n s3n_a vdd vss tap_buffer
xs3n_a_load s3n_a refxl_b vdd vss inv
xs3n_b s3n s3n_b vdd vss tap_buffer
xs3n_b_load s3n_b s3n_b_sink vdd vss inv

* detector and monitor clocks
* One tap buffer for each flip-flop that samples at ref, each driving that
* flip-flop's clock pin alone, so the monitor's window flip-flops sample within
* 0.03 ps of the detector at every corner and crossing (skew bench). A shared
* buffer with three gates made them sample 2.3 to 3.9 ps late.
xref_ra ref ref_ra vdd vss tap_buffer
xref_re ref ref_re vdd vss tap_buffer
xref_rl ref ref_rl vdd vss tap_buffer
* refx carries three tap buffers as ref does: the detector's, the monitor's
* sticky clock (one inverter in the monitor) and a dummy with one inverter
xrefx_rb refx refx_rb vdd vss tap_buffer
xrefx_rs refx refx_rs vdd vss tap_buffer
xrefx_dummy refx refx_dummy vdd vss tap_buffer
xrefx_dummy_load refx_dummy refx_dummy_sink vdd vss inv

* logic clocks
* They leave one stage ahead of ref, through stage 3's tap buffers, so ref and
* refx carry the sampling clocks alone.
* 4 fins: up to six gates of div4 and deser4
Nrefl_p refl refl_b vdd vdd pmos_lvt l=20n nfin=4
Nrefl_n refl refl_b vss vss nmos_lvt l=20n nfin=4
Nrefxl_p refxl refxl_b vdd vdd pmos_lvt l=20n nfin=4
Nrefxl_n refxl refxl_b vss vss nmos_lvt l=20n nfin=4

* wire load
Cinput input vss {wire_cap}
Csplit split vss {wire_cap}
Cref1 ref1 vss {wire_cap}
Cref2 ref2 vss {wire_cap}
Cref0 ref0 vss {wire_cap}
Crefx1 refx1 vss {wire_cap}
Crefx2 refx2 vss {wire_cap}
Crefx0 refx0 vss {wire_cap}
Cs1p s1p vss {wire_cap}
Cs1n s1n vss {wire_cap}
Cs1p_a s1p_a vss {wire_cap}
Cs1p_b s1p_b vss {wire_cap}
Cs1n_a s1n_a vss {wire_cap}
Cs1n_b s1n_b vss {wire_cap}
Cs1p_a_sink s1p_a_sink vss {wire_cap}
Cs1p_b_sink s1p_b_sink vss {wire_cap}
Cs1n_a_sink s1n_a_sink vss {wire_cap}
Cs1n_b_sink s1n_b_sink vss {wire_cap}
Cs2p s2p vss {wire_cap}
Cs2n s2n vss {wire_cap}
Cs2p_a s2p_a vss {wire_cap}
Cs2p_b s2p_b vss {wire_cap}
Cs2n_a s2n_a vss {wire_cap}
Cs2n_b s2n_b vss {wire_cap}
Cs2p_a_sink s2p_a_sink vss {wire_cap}
Cs2p_b_sink s2p_b_sink vss {wire_cap}
Cs2n_a_sink s2n_a_sink vss {wire_cap}
Cs2n_b_sink s2n_b_sink vss {wire_cap}
Cs3p s3p vss {wire_cap}
Cs3n s3n vss {wire_cap}
Cs3p_a s3p_a vss {wire_cap}
Cs3p_b s3p_b vss {wire_cap}
Cs3n_a s3n_a vss {wire_cap}
Cs3n_b s3n_b vss {wire_cap}
Cs3p_b_sink s3p_b_sink vss {wire_cap}
Cs3n_b_sink s3n_b_sink vss {wire_cap}
Crefx_dummy refx_dummy vss {wire_cap}
Crefx_dummy_sink refx_dummy_sink vss {wire_cap}
Crefl_b refl_b vss {wire_cap}
Crefxl_b refxl_b vss {wire_cap}

.ends refbuf
