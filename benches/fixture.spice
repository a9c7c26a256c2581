* supply through 1 ohm
Rsup vsup vdd 1

* trim pins from vdd-referred levels c0..c3
Bt0 t0d 0 V=v(vdd)*v(c0)
Bt1 t1d 0 V=v(vdd)*v(c1)
Bt2 t2d 0 V=v(vdd)*v(c2)
Bt3 t3d 0 V=v(vdd)*v(c3)
Rt0 t0d trim0 1k
Rt1 t1d trim1 1k
Rt2 t2d trim2 1k
Rt3 t3d trim3 1k

* pd from a vdd-referred level cpd (0 low, 1 high)
Bpd pdd 0 V=v(vdd)*v(cpd)
Rpd pdd pd 1k

* outputs held at 0.9 V through their lines
* read as isnk = -i(vl_isnkN), isrc = i(vl_isrcN), itc = -i(vl_itc)
Rl_isnk0 isnk0 l_isnk0 1k
Rl_isnk1 isnk1 l_isnk1 1k
Rl_isrc0 isrc0 l_isrc0 1k
Rl_isrc1 isrc1 l_isrc1 1k
Cl_isnk0 isnk0 0 2p
Cl_isnk1 isnk1 0 2p
Cl_isrc0 isrc0 0 2p
Cl_isrc1 isrc1 0 2p
Vl_isnk0 l_isnk0 0 0.9
Vl_isnk1 l_isnk1 0 0.9
Vl_isrc0 l_isrc0 0 0.9
Vl_isrc1 l_isrc1 0 0.9
Rl_itc itc l_itc 1k
Cl_itc itc 0 2p
Vl_itc l_itc 0 0.9

* rdy into a CMOS load
Cl_rdy rdy 0 100f
