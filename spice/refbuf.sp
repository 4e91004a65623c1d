* Damtap reference buffer and splitter

.subckt refbuf refin ref refx ref_ra refx_rb ref_rm refl refxl vdd vss

* Clock inverters are sized 3:2 (PMOS:NMOS), which keeps their thresholds
* within 12 mV of mid-supply at every corner, so the input duty cycle passes
* through nearly unchanged.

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
* 9:7 at the outputs: one NMOS fin more than 3:2 evens the ref and refx
* edges at tt (refbuf bench)
Nref3_p ref ref2 vdd vdd pmos_lvt l=20n nfin=9
Nref3_n ref ref2 vss vss nmos_lvt l=20n nfin=7

* refx chain from split, the same three stages
Nrefx1_p refx1 split vdd vdd pmos_lvt l=20n nfin=3
Nrefx1_n refx1 split vss vss nmos_lvt l=20n nfin=2
Nrefx2_p refx2 refx1 vdd vdd pmos_lvt l=20n nfin=6
Nrefx2_n refx2 refx1 vss vss nmos_lvt l=20n nfin=4
Nrefx3_p refx refx2 vdd vdd pmos_lvt l=20n nfin=9
Nrefx3_n refx refx2 vss vss nmos_lvt l=20n nfin=7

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
Npair3a_p refx ref vdd vdd pmos_lvt l=20n nfin=3
Npair3a_n refx ref vss vss nmos_lvt l=20n nfin=2
Npair3b_p ref refx vdd vdd pmos_lvt l=20n nfin=3
Npair3b_n ref refx vss vss nmos_lvt l=20n nfin=2

* replica tap buffers, two on each output as on a line tap
* A line tap has a slow, varactor-loaded edge, which adds about 2.4 ps to its
* tap buffer (whole deck at tt: 9.8 ps from n16, 7.4 ps from ref). Each replica
* input is fed through 8 kOhm so that its edge is as slow and the detector
* flips near zero error.
rref_ra ref ref_ra_in {8k*res_scale}
xref_ra ref_ra_in ref_ra vdd vss tap_buffer
rref_rm ref ref_rm_in {8k*res_scale}
xref_rm ref_rm_in ref_rm vdd vss tap_buffer
rrefx_rb refx refx_rb_in {8k*res_scale}
xrefx_rb refx_rb_in refx_rb vdd vss tap_buffer
rrefx_dummy refx refx_dummy_in {8k*res_scale}
xrefx_dummy refx_dummy_in refx_dummy vdd vss tap_buffer

* logic clocks
xrefl1 ref refl_b vdd vss inv
* 4 fins: up to six gates of div4 and deser4
Nrefl_p refl refl_b vdd vdd pmos_lvt l=20n nfin=4
Nrefl_n refl refl_b vss vss nmos_lvt l=20n nfin=4
xrefxl1 refx refxl_b vdd vss inv
Nrefxl_p refxl refxl_b vdd vdd pmos_lvt l=20n nfin=4
Nrefxl_n refxl refxl_b vss vss nmos_lvt l=20n nfin=4

* wire load
Cinput input vss {wire_cap}
Csplit split vss {wire_cap}
Cref1 ref1 vss {wire_cap}
Cref2 ref2 vss {wire_cap}
Crefx1 refx1 vss {wire_cap}
Crefx2 refx2 vss {wire_cap}
Crefx_dummy refx_dummy vss {wire_cap}
Cref_ra_in ref_ra_in vss {wire_cap}
Cref_rm_in ref_rm_in vss {wire_cap}
Crefx_rb_in refx_rb_in vss {wire_cap}
Crefx_dummy_in refx_dummy_in vss {wire_cap}
Crefl_b refl_b vss {wire_cap}
Crefxl_b refxl_b vss {wire_cap}

.ends refbuf
