// amitrimref behavioural model: threshold-voltage core, trim ladder and class-AB buffer

`include "constants.vams"
`include "disciplines.vams"

module amitrimref(vdd, vss, vref, t0, t1, t2, t3, t4, en, vref_ok);
    inout vdd, vss, vref, t0, t1, t2, t3, t4;
    input en;
    output vref_ok;
    electrical vdd, vss, vref, t0, t1, t2, t3, t4, en, vref_ok;

    // defaults are the typical corner's fit

    // core: vcore = vth0 + slope T + curvature (T - tnom)^2 + line (vdd - vnom)
    parameter real vth0 = 0.74714 from (0:2);
    parameter real slope = 1.4807e-06;
    parameter real curvature = 3.9084e-07;
    parameter real line = 0.0045952;
    parameter real tnom = 300.15 from (0:inf);
    parameter real vnom = 1.8 from (0:inf);

    // ladder: vref / fb at each code
    parameter real gain0 = 1.1864;
    parameter real gain1 = 1.195;
    parameter real gain2 = 1.2037;
    parameter real gain3 = 1.2125;
    parameter real gain4 = 1.2215;
    parameter real gain5 = 1.2305;
    parameter real gain6 = 1.2398;
    parameter real gain7 = 1.2491;
    parameter real gain8 = 1.2586;
    parameter real gain9 = 1.2683;
    parameter real gain10 = 1.2781;
    parameter real gain11 = 1.288;
    parameter real gain12 = 1.2981;
    parameter real gain13 = 1.3084;
    parameter real gain14 = 1.3188;
    parameter real gain15 = 1.3281;
    parameter real gain16 = 1.3375;
    parameter real gain17 = 1.347;
    parameter real gain18 = 1.3567;
    parameter real gain19 = 1.3665;
    parameter real gain20 = 1.3764;
    parameter real gain21 = 1.3865;
    parameter real gain22 = 1.3968;
    parameter real gain23 = 1.4072;
    parameter real gain24 = 1.4177;
    parameter real gain25 = 1.4284;
    parameter real gain26 = 1.4393;
    parameter real gain27 = 1.4503;
    parameter real gain28 = 1.4616;
    parameter real gain29 = 1.4729;
    parameter real gain30 = 1.4845;
    parameter real gain31 = 1.4963;

    // buffer
    parameter real offset = 0.00060487;
    parameter real loop_gain = 3714 from (0:inf);
    parameter real rout = 1.4953e+06 from (0:inf);

    // supply current with the ladder's, and the leakage in power-down
    parameter real iq = 6.3242e-07;
    parameter real iq_line = 5.4564e-08;
    parameter real leakage = 1e-09 from [0:inf);

    // vref_ok
    parameter real rout_ok = 10e3 from (0:inf);

    real temp, vcore, gain, level, rclosed, on;
    integer code;

    analog begin
        temp = $temperature;
        on = V(en, vss) > V(vdd, vss) / 2 ? 1 : 0;
        vcore = vth0 + slope * temp + curvature * (temp - tnom) * (temp - tnom) + line * (V(vdd, vss) - vnom);

        // code pins at half of vdd, t4 the most significant
        code = (V(t0, vss) > V(vdd, vss) / 2 ? 1 : 0) + (V(t1, vss) > V(vdd, vss) / 2 ? 2 : 0)
             + (V(t2, vss) > V(vdd, vss) / 2 ? 4 : 0) + (V(t3, vss) > V(vdd, vss) / 2 ? 8 : 0)
             + (V(t4, vss) > V(vdd, vss) / 2 ? 16 : 0);

        case (code)
            0: gain = gain0;
            1: gain = gain1;
            2: gain = gain2;
            3: gain = gain3;
            4: gain = gain4;
            5: gain = gain5;
            6: gain = gain6;
            7: gain = gain7;
            8: gain = gain8;
            9: gain = gain9;
            10: gain = gain10;
            11: gain = gain11;
            12: gain = gain12;
            13: gain = gain13;
            14: gain = gain14;
            15: gain = gain15;
            16: gain = gain16;
            17: gain = gain17;
            18: gain = gain18;
            19: gain = gain19;
            20: gain = gain20;
            21: gain = gain21;
            22: gain = gain22;
            23: gain = gain23;
            24: gain = gain24;
            25: gain = gain25;
            26: gain = gain26;
            27: gain = gain27;
            28: gain = gain28;
            29: gain = gain29;
            30: gain = gain30;
            31: gain = gain31;
            default: gain = gain16;
        endcase

        // follower with a finite loop gain: vref = gain (vcore + offset) / (1 + gain / loop_gain)
        level = gain * (vcore + offset) / (1 + gain / loop_gain);
        rclosed = rout / (1 + loop_gain / gain);
        I(vref, vss) <+ (V(vref, vss) - on * level) / rclosed;

        // There is no start-up to wait for, so vref_ok follows en.
        I(vref_ok, vss) <+ (V(vref_ok, vss) - on * V(vdd, vss)) / rout_ok;

        // A load on vref or vref_ok returns through vss here, so the supply current leaves it out.
        I(vdd, vss) <+ on * (iq + iq_line * (V(vdd, vss) - vnom)) + (1 - on) * leakage;
    end
endmodule
