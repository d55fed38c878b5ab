// Behavioural model of the coqara mixer behind its baluns, continuous time only.
`include "constants.vams"
`include "disciplines.vams"

module coqara_va(rf_p, rf_n, lo_p, lo_n, vcm_rf, vcm_lo, if_p, if_n, iref, en, vdd, vss);
    inout rf_p, rf_n, lo_p, lo_n, vcm_rf, vcm_lo, if_p, if_n, iref, en, vdd, vss;
    electrical rf_p, rf_n, lo_p, lo_n, vcm_rf, vcm_lo, if_p, if_n, iref, en, vdd, vss;
    electrical ifc_p, ifc_n, lag, lo_lag;

    // BIAS AND SUPPLY
    parameter real idd = 5m from [0:inf);          // supply current with en high, reference left out
    parameter real v_iref = 0.8 from (0:inf);      // reference pin at its 100 uA
    parameter real vcm_rf_dc = 0.8;                // RF gate common mode
    parameter real vcm_lo_dc = 1.0;                // LO gate common mode
    parameter real r_ct = 2k from (0:inf);         // centre-tap feed resistor

    // INPUTS, PER GATE
    parameter real c_rf = 100f from [0:inf);
    parameter real g_rf = 0 from [0:inf);
    parameter real c_lo = 100f from [0:inf);
    parameter real g_lo = 0 from [0:inf);

    // GM STAGE
    parameter real gm = 40m from (0:inf);          // drain current difference over gate voltage difference
    parameter real isat = 3m from (0:inf);         // largest RF current difference that reaches the IF
    parameter real share = 0.7 from (0:inf);       // part of the RF current that reaches the quad

    // COMMUTATION
    parameter real v_k = 50m from (0:inf);         // LO voltage for tanh(1) of full steering
    parameter real c_x = 0 from [0:inf);           // charge passed across the IF at each LO crossing
    parameter real v_x = 50m from (0:inf);         // LO width of the crossing
    parameter real t_x = 5p from (0:inf);          // lag of the crossing's rate
    parameter real g_t = 0 from [0:inf);           // ON switches' output conductance, LO at its crossing
    parameter real v_t = 0.3 from (0:inf);         // LO voltage over which it rises e-fold towards the peaks
    parameter real g_ft = 0;                       // LO feedthrough to the IF, in phase
    parameter real c_ft = 0;                       // and in quadrature

    // LOAD, DIFFERENTIAL
    parameter real r_l0 = 2.7k from (0:inf);       // resistance at DC, pair inactive
    parameter real c_l = 1p from [0:inf);
    parameter real g_n = 0 from [0:inf);           // pair's negative conductance above the R_B C_C corner
    parameter real tau = 8n from (0:inf);          // R_B C_C
    parameter real i_l = 0 from [0:inf);           // load limit, i_l (sinh(v_d / v_l) - v_d / v_l)
    parameter real v_l = 0.2 from (0:inf);
    parameter real v_ifc = 1.2;                    // IF node at rest
    parameter real g_cm = 1m from (0:inf);

    // BUFFER, PER SIDE
    parameter real a_buf = 0.75;                   // gain with no output load
    parameter real r_out = 50 from (0:inf);
    parameter real c_out = 0.2p from [0:inf);
    parameter real v_out = 0.5;                    // output at rest
    parameter real i_sink = 0.6m from (0:inf);     // sink current, the most that an output can pull down

    real on, v_rf, v_lo, v_d, x_c, steer, i_q, i_load, x_l, i_lim, i_lin, x_p, x_n, s_lin;

    analog begin
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 50m));

        // BIAS
        I(vdd, vss) <+ on * idd;
        I(iref, vss) <+ V(iref, vss) * 100u / v_iref;
        I(vcm_rf, vss) <+ (V(vcm_rf, vss) - on * vcm_rf_dc) / r_ct;
        I(vcm_lo, vss) <+ (V(vcm_lo, vss) - on * vcm_lo_dc) / r_ct;

        // GATES
        I(rf_p, vcm_rf) <+ g_rf * V(rf_p, vcm_rf);
        I(rf_n, vcm_rf) <+ g_rf * V(rf_n, vcm_rf);
        I(rf_p, vss) <+ c_rf * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ c_rf * ddt(V(rf_n, vss));
        I(lo_p, vcm_lo) <+ g_lo * V(lo_p, vcm_lo);
        I(lo_n, vcm_lo) <+ g_lo * V(lo_n, vcm_lo);
        I(lo_p, vss) <+ c_lo * ddt(V(lo_p, vss));
        I(lo_n, vss) <+ c_lo * ddt(V(lo_n, vss));

        // GM STAGE AND QUAD
        // Each gm drain passes half the drain current difference, share of it through Cx, and
        // the quad pulls that steered current out of ifc_p and into ifc_n.
        v_rf = V(rf_p, rf_n);
        v_lo = V(lo_p, lo_n);
        steer = tanh(v_lo / v_k);
        i_q = on * share * 0.5 * isat * tanh(gm * v_rf / isat);
        I(ifc_p, ifc_n) <+ i_q * steer;
        I(ifc_p, ifc_n) <+ on * (g_ft * v_lo + c_ft * ddt(v_lo));
        // At each crossing the quad's common sources, briefly tied to both IF nodes, pass c_x v_d
        // across the IF, so this averages to 2 f_LO c_x whatever the LO amplitude. The crossing's
        // rate is taken as x_c less lo_lag, which follows x_c through t_x, and not as abs(ddt()),
        // which rectified the trapezoidal rule's step-to-step ringing into IF conductance.
        x_c = tanh(v_lo / v_x);
        I(lo_lag, vss) <+ V(lo_lag, vss) - x_c;
        I(lo_lag, vss) <+ t_x * ddt(V(lo_lag, vss));
        I(ifc_p, ifc_n) <+ on * c_x * abs(x_c - V(lo_lag, vss)) / (2 * t_x) * V(ifc_p, ifc_n);

        // Towards the LO peaks the ON switches near the edge of saturation, and their output
        // conductance, seen through the common sources, rises with the LO drive.
        I(ifc_p, ifc_n) <+ on * g_t * cosh(min(max(v_lo / v_t, -40), 40)) * V(ifc_p, ifc_n);

        // LOAD
        // lag follows v_d through the R_B C_C pole, so v_d - V(lag) is the pair's gate drive.
        v_d = V(ifc_p, ifc_n);
        I(lag, vss) <+ V(lag, vss) - v_d;
        I(lag, vss) <+ tau * ddt(V(lag, vss));
        i_load = v_d / r_l0 + c_l * ddt(v_d) - on * g_n * (v_d - V(lag, vss));
        // The load devices leave saturation on the rising side, which adds current steeply
        // beyond the knee. The argument is held to 20 to avoid overflow during a bad Newton step.
        x_l = min(max(v_d / v_l, -20), 20);
        i_lim = i_l * (sinh(x_l) - x_l);
        I(ifc_p, ifc_n) <+ i_load + i_lim;

        // Common mode only, so it adds nothing across the pair
        I(ifc_p, vss) <+ g_cm * ((V(ifc_p, vss) + V(ifc_n, vss)) / 2 - v_ifc);
        I(ifc_n, vss) <+ g_cm * ((V(ifc_p, vss) + V(ifc_n, vss)) / 2 - v_ifc);

        // BUFFER
        // Each follower sources freely but can pull its output down by no more than its sink current.
        s_lin = i_sink / 20;
        i_lin = (on * (v_out + a_buf * v_d / 2) - V(if_p, vss)) / r_out;
        x_p = (i_lin + i_sink) / s_lin;
        I(vss, if_p) <+ (x_p > 40 ? x_p : ln(1 + exp(x_p))) * s_lin - i_sink;
        i_lin = (on * (v_out - a_buf * v_d / 2) - V(if_n, vss)) / r_out;
        x_n = (i_lin + i_sink) / s_lin;
        I(vss, if_n) <+ (x_n > 40 ? x_n : ln(1 + exp(x_n))) * s_lin - i_sink;
        I(if_p, vss) <+ c_out * ddt(V(if_p, vss));
        I(if_n, vss) <+ c_out * ddt(V(if_n, vss));

        // A sink's own output conductance, which keeps the outputs defined while a follower is cut off
        I(if_p, vss) <+ 1u * (V(if_p, vss) - on * v_out);
        I(if_n, vss) <+ 1u * (V(if_n, vss) - on * v_out);
    end
endmodule
