`include "constants.vams"
`include "disciplines.vams"

// defaults: bench model's fit at tt, blocks 1 to 3 extracted, run at aae659e; pucker_bias/model.py
// fits every corner and passes its set as instance parameters
module pb_model(vdd, vss, trim0, trim1, trim2, trim3, pd, isnk0, isnk1, isrc0, isrc1, itc, rdy);
    inout vdd, vss, trim0, trim1, trim2, trim3, pd, isnk0, isnk1, isrc0, isrc1, itc, rdy;
    electrical vdd, vss, trim0, trim1, trim2, trim3, pd, isnk0, isnk1, isrc0, isrc1, itc, rdy;
    // the supply as each output family sees it
    electrical lsnk, lsrc;
    // wake state: 0 in power-down, 1 once awake
    electrical ws;

    // core, at code 8, tnom, vnom and 0.9 V on the pins
    parameter real inom = 9.9825e-06 from (0:inf);
    parameter real tnom = 27;
    parameter real vnom = 1.8 from (0:inf);
    parameter real vout0 = 0.9 from (0:inf);
    // res_high_po unit: the body's tc1 and tc2 (kit) times its share of the unit
    parameter real tcr1 = 3.9e-4;
    parameter real tcr2 = 0.93e-6;
    // fitted corrections: n and ln(K) against temperature, current against R
    parameter real kt1 = -0.000546374;
    parameter real kt2 = 2.39772e-06;
    parameter real pexp = 1.11101 from (0:inf);
    // each output's ratio to the core
    parameter real gsnk0 = 1.00013 from (0:inf);
    parameter real gsnk1 = 1.00013 from (0:inf);
    parameter real gsrc0 = 0.999874 from (0:inf);
    parameter real gsrc1 = 0.999874 from (0:inf);
    // static supply slope (1/V)
    parameter real ssnk = 0.000776814;
    parameter real ssrc = 0.00380006;
    // supply ripple above the pole tp: slope grsnk, grsrc (1/V)
    parameter real grsnk = 0.00840592;
    parameter real tpsnk = 1.59155e-06 from (0:inf);
    parameter real grsrc = 0.156817;
    parameter real tpsrc = 1.40023e-08 from (0:inf);
    // compliance: knee voltage, knee sharpness, slope of the flat part (1/V), fitted together
    parameter real vksnk = 0.135924 from (0:inf);
    parameter real nksnk = 1.0601 from [1:inf);
    parameter real gosnk = -0.00101088;
    parameter real vksrc = 0.14794 from (0:inf);
    parameter real nksrc = 1 from [1:inf);
    parameter real gosrc = -0.00309346;
    // itc at code 8, tnom, vnom, 0.9 V: its own temperature law and code exponent, static supply slope
    parameter real itnom = 9.8702e-06 from (0:inf);
    parameter real kc1 = -2.72471e-05;
    parameter real kc2 = -2.43977e-07;
    parameter real pitc = 1.09652 from (0:inf);
    parameter real sitc = 0.000844793;
    // supply current besides the outputs
    parameter real iq = 4.02387e-05 from [0:inf);
    // wake-up: state time constant, the state's levels at which the outputs and rdy are released
    parameter real tw = 1.87501e-05 from (0:inf);
    parameter real sen = 0.475704 from (0:1);
    parameter real srdy = 0.5 from (0:1);
    // trim inputs: logic threshold at half the supply, this wide (V)
    parameter real vtw = 0.02 from (0:inf);

    // trim ladder in units of one w=1.41 l=3.1 body: fixed part, then bit 0 to bit 3 segments
    localparam real rfix = 8.25;
    localparam real rseg0 = 0.25;
    localparam real rseg1 = 0.5;
    localparam real rseg2 = 1.0;
    localparam real rseg3 = 2.0;
    // pins' nominal headroom
    localparam real hsrc0 = 0.9;
    // internal nodes' conductance
    localparam real gl = 1e-3;
    // the state empties this many times faster in power-down than it fills after
    localparam real kreset = 100;
    // width of the release in the state's units; rdy's drive (10 kohm)
    localparam real sw = 0.01;
    localparam real grdy = 1e-4;

    // the triode line x bending into saturation 1, with an exponential tail
    analog function real knee;
        input x, n;
        real x, n, ax;
        begin
            ax = max(abs(x), 1e-6);
            knee = (x < 0 ? -1 : 1) * pow(tanh(pow(ax, n)), 1 / n);
        end
    endfunction

    analog function real bit;
        input v, vs, w;
        real v, vs, w;
        bit = 0.5 * (1 + tanh((v - 0.5 * vs) / w));
    endfunction

    real tk, tn, dt, vs, ladder, rho, rt, kt, icore, isnk, isrc, vo, h, off, x, on, up, iitc;

    analog begin
        tk = $temperature;
        tn = tnom + `P_CELSIUS0;
        dt = tk - tn;
        vs = V(vdd, vss);

        // R(code) / R(8): open segments add
        ladder = rfix + (1 - bit(V(trim0, vss), vs, vtw)) * rseg0
                      + (1 - bit(V(trim1, vss), vs, vtw)) * rseg1
                      + (1 - bit(V(trim2, vss), vs, vtw)) * rseg2
                      + (1 - bit(V(trim3, vss), vs, vtw)) * rseg3;
        rho = ladder / (rfix + rseg0 + rseg1 + rseg2);

        // I = n UT ln(K) / R: PTAT over the resistor, corrected
        rt = 1 + tcr1 * dt + tcr2 * dt * dt;
        kt = 1 + kt1 * dt + kt2 * dt * dt;
        icore = inom * (tk / tn) * kt / (rt * pow(rho, pexp));

        // wake state: tw dx/dt = (1 - pd) - x, emptied kreset times faster in power-down
        off = bit(V(pd, vss), vs, vtw);
        x = V(ws, vss);
        I(ws, vss) <+ gl * (x - (1 - off)) * (1 + kreset * off) + gl * tw * ddt(x);
        on = 0.5 * (1 + tanh((x - sen) / sw));
        up = 0.5 * (1 + tanh((x - srdy) / sw));
        I(rdy, vss) <+ grdy * (V(rdy, vss) - vs * up);

        // supply: static slope, plus the ripple above tp, vs - lsnk = vs * s tp / (1 + s tp)
        I(lsnk, vss) <+ gl * (V(lsnk, vss) - vs) + gl * tpsnk * ddt(V(lsnk, vss));
        I(lsrc, vss) <+ gl * (V(lsrc, vss) - vs) + gl * tpsrc * ddt(V(lsrc, vss));
        isnk = on * icore * (1 + ssnk * (vs - vnom) + grsnk * (vs - V(lsnk, vss)));
        isrc = on * icore * (1 + ssrc * (vs - vnom) + grsrc * (vs - V(lsrc, vss)));

        // sinks: pin to vss
        vo = V(isnk0, vss);
        I(isnk0, vss) <+ gsnk0 * isnk * (1 + gosnk * (vo - vout0)) * knee(vo / vksnk, nksnk) / knee(vout0 / vksnk, nksnk);
        vo = V(isnk1, vss);
        I(isnk1, vss) <+ gsnk1 * isnk * (1 + gosnk * (vo - vout0)) * knee(vo / vksnk, nksnk) / knee(vout0 / vksnk, nksnk);

        // sources: vdd to pin, against headroom h = vdd - pin
        h = V(vdd, isrc0);
        I(vdd, isrc0) <+ gsrc0 * isrc * (1 + gosrc * (h - hsrc0)) * knee(h / vksrc, nksrc) / knee(hsrc0 / vksrc, nksrc);
        h = V(vdd, isrc1);
        I(vdd, isrc1) <+ gsrc1 * isrc * (1 + gosrc * (h - hsrc0)) * knee(h / vksrc, nksrc) / knee(hsrc0 / vksrc, nksrc);

        // itc: its own law, the sinks' knee and ripple
        iitc = on * itnom * (1 + kc1 * dt + kc2 * dt * dt) / pow(rho, pitc)
               * (1 + sitc * (vs - vnom) + grsnk * (vs - V(lsnk, vss)));
        vo = V(itc, vss);
        I(itc, vss) <+ iitc * (1 + gosnk * (vo - vout0)) * knee(vo / vksnk, nksnk) / knee(vout0 / vksnk, nksnk);

        I(vdd, vss) <+ iq * (1 - off);
    end
endmodule
