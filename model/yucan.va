// Behavioural model of the YUCAN LNA with its coils, between RFIN and RFOUT, for AC and transient runs.
`include "constants.vams"
`include "disciplines.vams"

module yucan(rfin, rfout, vtune, band, code1, code0);
    inout rfin, rfout;
    input vtune, band, code1, code0;
    electrical rfin, rfout, vtune, band, code1, code0;
    electrical match, block, gate, source, sourcecoil, tank, tankcoil, series1, series2, notch, notchcoil, follow;
    electrical swing;

    // PIN THRESHOLD
    parameter real vlogic = 0.9;                        // half the supply

    // INPUT MATCH
    parameter real rin_wlan = 5, rin_wimax = 5;         // gate path: series loss, Lg and the blocking capacitor
    parameter real lin_wlan = 8.5n, lin_wimax = 8.5n;
    parameter real cin_wlan = 5p, cin_wimax = 5p;
    parameter real cgs_wlan = 0.4p, cgs_wimax = 0.4p;
    parameter real ls_wlan = 0.5n, ls_wimax = 0.5n;     // degeneration
    parameter real rs_wlan = 0.5, rs_wimax = 0.5;
    parameter real rbias = 25k;                         // gate bias resistor, to an RF ground

    // TRANSCONDUCTANCE
    // i = gm (v + a2 v^2 + c3 v^3) of the gate-source voltage; the degeneration feeds the square term back
    parameter real gm_wlan = 50m, gm_wimax = 50m;
    parameter real a2_wlan = 0, a2_wimax = 0;           // 1/V
    parameter real c3_wlan = 0, c3_wimax = 0;           // 1/V^2

    // LOAD TANK
    parameter real gt_wlan = 1m, gt_wimax = 1m;
    parameter real ct0_wlan = 1p, ct0_wimax = 1p;       // C(VTUNE) = ct0 + ct1 v + ct2 v^2 + ct3 v^3
    parameter real ct1_wlan = 0, ct1_wimax = 0;
    parameter real ct2_wlan = 0, ct2_wimax = 0;
    parameter real ct3_wlan = 0, ct3_wimax = 0;
    parameter real lt_wlan = 2.5n, lt_wimax = 2.5n;
    parameter real rt_wlan = 1, rt_wimax = 1;

    // NOTCH SERIES BRANCH
    parameter real rb_wlan = 1, rb_wimax = 1;
    parameter real lb_wlan = 9n, lb_wimax = 0;
    parameter real cb_wlan = 4p, cb_wimax = 1p;

    // NOTCH NODE
    parameter real cn0_wlan = 1p, cn0_wimax = 1p;       // C(VTUNE) at the trimmed code, as for the tank
    parameter real cn1_wlan = 0, cn1_wimax = 0;
    parameter real cn2_wlan = 0, cn2_wimax = 0;
    parameter real cn3_wlan = 0, cn3_wimax = 0;
    parameter real l2_wlan = 1n, l2_wimax = 1n;
    parameter real r2_wlan = 0.2, r2_wimax = 0.2;

    // NET CONDUCTANCE AGAINST CODE
    // G(code, VTUNE) = gn_code + gv1 v + gv2 v^2: the coil and switch loss less the NR cell's share
    parameter real gn0_wlan = 0, gn0_wimax = 0;
    parameter real gn1_wlan = 0, gn1_wimax = 0;
    parameter real gn2_wlan = 0, gn2_wimax = 0;
    parameter real gn3_wlan = 0, gn3_wimax = 0;
    parameter real gv1_wlan = 0, gv1_wimax = 0;
    parameter real gv2_wlan = 0, gv2_wimax = 0;
    parameter real dc0_wlan = 0, dc0_wimax = 0;         // NR cell capacitance of each code, from the trimmed code
    parameter real dc1_wlan = 0, dc1_wimax = 0;
    parameter real dc2_wlan = 0, dc2_wimax = 0;
    parameter real dc3_wlan = 0, dc3_wimax = 0;

    // NOTCH NODE UNDER LARGE SIGNAL
    // With a swing of amplitude A the NR cell's tail holds its mean current, so its negative conductance falls, and
    // the capacitance of the cell and the varactors moves: G + gs1 A^2 + gs2 A^4 and C + cs1 A^2 + cs2 A^4, fitted
    // at the trimmed code. A^2 is twice the node's mean-square voltage over tswing, held at amax^2 above the
    // largest amplitude of the fit.
    parameter real gs1_wlan = 0, gs1_wimax = 0;         // S/V^2
    parameter real gs2_wlan = 0, gs2_wimax = 0;         // S/V^4
    parameter real gs3_wlan = 0, gs3_wimax = 0;         // S/V^6
    parameter real cs1_wlan = 0, cs1_wimax = 0;         // F/V^2
    parameter real cs2_wlan = 0, cs2_wimax = 0;         // F/V^4
    parameter real cs3_wlan = 0, cs3_wimax = 0;         // F/V^6
    parameter real amax_wlan = 0, amax_wimax = 0;       // V
    parameter real tswing = 2n;                         // long against half an RF cycle, short against 1 us

    // SOURCE FOLLOWER
    parameter real ab_wlan = 0.8, ab_wimax = 0.8;
    parameter real b3_wlan = 0, b3_wimax = 0;           // 1/V^2, from its gain at RF against the tank's swing
    parameter real rout_wlan = 20, rout_wimax = 20;

    real wimax, code, v, vgs, vt, square;
    real rin, lin, cin, cgs, ls, rs, gm, a2, c3, gt, ct, lt, rt, rb, lb, cb, cn, l2, r2, gn, ab, b3, rout;
    real gs1, gs2, gs3, cs1, cs2, cs3, amax;

    analog begin
        wimax = V(band) > vlogic;
        code = 2 * (V(code1) > vlogic) + (V(code0) > vlogic);
        v = V(vtune);

        // BAND SELECTION
        rin = wimax ? rin_wimax : rin_wlan;
        lin = wimax ? lin_wimax : lin_wlan;
        cin = wimax ? cin_wimax : cin_wlan;
        cgs = wimax ? cgs_wimax : cgs_wlan;
        ls = wimax ? ls_wimax : ls_wlan;
        rs = wimax ? rs_wimax : rs_wlan;
        gm = wimax ? gm_wimax : gm_wlan;
        a2 = wimax ? a2_wimax : a2_wlan;
        c3 = wimax ? c3_wimax : c3_wlan;
        gt = wimax ? gt_wimax : gt_wlan;
        ct = wimax ? ct0_wimax + v * (ct1_wimax + v * (ct2_wimax + v * ct3_wimax))
                   : ct0_wlan + v * (ct1_wlan + v * (ct2_wlan + v * ct3_wlan));
        lt = wimax ? lt_wimax : lt_wlan;
        rt = wimax ? rt_wimax : rt_wlan;
        rb = wimax ? rb_wimax : rb_wlan;
        lb = wimax ? lb_wimax : lb_wlan;
        cb = wimax ? cb_wimax : cb_wlan;
        cn = wimax ? cn0_wimax + v * (cn1_wimax + v * (cn2_wimax + v * cn3_wimax))
                   : cn0_wlan + v * (cn1_wlan + v * (cn2_wlan + v * cn3_wlan));
        l2 = wimax ? l2_wimax : l2_wlan;
        r2 = wimax ? r2_wimax : r2_wlan;
        ab = wimax ? ab_wimax : ab_wlan;
        b3 = wimax ? b3_wimax : b3_wlan;
        rout = wimax ? rout_wimax : rout_wlan;
        gs1 = wimax ? gs1_wimax : gs1_wlan;
        gs2 = wimax ? gs2_wimax : gs2_wlan;
        gs3 = wimax ? gs3_wimax : gs3_wlan;
        cs1 = wimax ? cs1_wimax : cs1_wlan;
        cs2 = wimax ? cs2_wimax : cs2_wlan;
        cs3 = wimax ? cs3_wimax : cs3_wlan;
        amax = wimax ? amax_wimax : amax_wlan;

        // CODE SELECTION
        if (code > 2.5) begin
            gn = wimax ? gn3_wimax : gn3_wlan;
            cn = cn + (wimax ? dc3_wimax : dc3_wlan);
        end else if (code > 1.5) begin
            gn = wimax ? gn2_wimax : gn2_wlan;
            cn = cn + (wimax ? dc2_wimax : dc2_wlan);
        end else if (code > 0.5) begin
            gn = wimax ? gn1_wimax : gn1_wlan;
            cn = cn + (wimax ? dc1_wimax : dc1_wlan);
        end else begin
            gn = wimax ? gn0_wimax : gn0_wlan;
            cn = cn + (wimax ? dc0_wimax : dc0_wlan);
        end
        gn = gn + v * (wimax ? gv1_wimax + v * gv2_wimax : gv1_wlan + v * gv2_wlan);

        // SWING AMPLITUDE
        I(swing) <+ V(swing) - 2 * V(notch) * V(notch);
        I(swing) <+ ddt(tswing * V(swing));
        square = min(max(V(swing), 0), amax * amax);
        gn = gn + square * (gs1 + square * (gs2 + square * gs3));
        cn = cn + square * (cs1 + square * (cs2 + square * cs3));

        // INPUT MATCH
        I(rfin, match) <+ V(rfin, match) / rin;
        V(match, block) <+ lin * ddt(I(match, block));
        I(block, gate) <+ ddt(cin * V(block, gate));
        I(gate) <+ V(gate) / rbias;
        I(gate, source) <+ ddt(cgs * V(gate, source));
        V(source, sourcecoil) <+ ls * ddt(I(source, sourcecoil));
        I(sourcecoil) <+ V(sourcecoil) / rs;

        // CASCODE
        vgs = V(gate, source);
        I(tank, source) <+ gm * (vgs + a2 * vgs * vgs + c3 * vgs * vgs * vgs);

        // LOAD TANK
        I(tank) <+ gt * V(tank) + ddt(ct * V(tank));
        V(tank, tankcoil) <+ lt * ddt(I(tank, tankcoil));
        I(tankcoil) <+ V(tankcoil) / rt;

        // NOTCH
        I(tank, series1) <+ V(tank, series1) / rb;
        V(series1, series2) <+ lb * ddt(I(series1, series2));
        I(series2, notch) <+ ddt(cb * V(series2, notch));
        I(notch) <+ gn * V(notch) + ddt(cn * V(notch));
        V(notch, notchcoil) <+ l2 * ddt(I(notch, notchcoil));
        I(notchcoil) <+ V(notchcoil) / r2;

        // OUTPUT
        vt = V(tank);
        V(follow) <+ ab * (vt + b3 * vt * vt * vt);
        I(follow, rfout) <+ V(follow, rfout) / rout;
    end
endmodule
