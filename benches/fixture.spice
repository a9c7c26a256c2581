* fixture.spice: the load and drive that every bench of pucker-bias puts around the macro.
* The deck defines the supply source Vsup (node vsup) and the trim code as four control nodes
* c0..c3 (0 or 1, with 1 ns edges where a code changes). This file then:
* - feeds the macro's vdd from vsup through 1 ohm;
* - drives each trim pin from a vdd-referred level (code bit * vdd) through 1 kohm, as a register's
*   output would;
* - holds each output at 0.9 V through its line, 1 kohm in series and 2 pF to vss; the current of
*   each output is read in its 0.9 V source: isnk = -i(vl_isnkN), isrc = i(vl_isrcN), both positive.
Rsup vsup vdd 1
Bt0 t0d 0 V=v(vdd)*v(c0)
Bt1 t1d 0 V=v(vdd)*v(c1)
Bt2 t2d 0 V=v(vdd)*v(c2)
Bt3 t3d 0 V=v(vdd)*v(c3)
Rt0 t0d trim0 1k
Rt1 t1d trim1 1k
Rt2 t2d trim2 1k
Rt3 t3d trim3 1k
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
