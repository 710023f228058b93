`include "constants.vams"
`include "disciplines.vams"

module ldo_model(vin, vddl, gnd, ref, vout, cal, rst, half, trim5, trim4, trim3, trim2, trim1, trim0, out1, vrep, dout);

inout vin, vddl, gnd, ref, vout, cal, rst, half, trim5, trim4, trim3, trim2, trim1, trim0, out1, vrep, dout;
electrical vin, vddl, gnd, ref, vout, cal, rst, half, trim5, trim4, trim3, trim2, trim1, trim0, out1, vrep, dout;
electrical fba, fbd, gate, rzd, czt, esr, slope, slope_fb;

// first stage
parameter real vos = 0;
parameter real lsb = 0.75e-3 from (0:inf);
parameter real trim_zero = 31.25;
parameter real gm1 = 56e-6 from (0:inf);
parameter real ro1 = 250e6 from (0:inf);
parameter real c_out1 = 143e-15 from (0:inf);
parameter real i1max = 5.3e-6 from (0:inf);
parameter real g1_vin = 4.9e-9;
parameter real c1_vin = 38.6e-15;
parameter real k1_vin = 5.9e-21;
parameter real tau1_vin = 45e-9 from [0:inf);
parameter real g_fb_vin = 0;
parameter real c_fb_vin = 25e-15;
parameter real k_fb_vin = 4.5e-21;
parameter real tau_fb_vin = 0.28e-6 from [0:inf);
parameter real vin_dc = 3.0;
parameter real i_bias = 26e-6 from [0:inf);

// lag network
parameter real rz = 1.71e6 from (0:inf);
parameter real cz = 67.7e-12 from (0:inf);

// stage2 at its operating point
parameter real cs_vgs = 1.09 from (0:inf);
parameter real cs_vds = 2.01 from (0:inf);
parameter real cs_id = 103e-6 from (0:inf);
parameter real cs_gm = 418e-6 from (0:inf);
parameter real cs_gds = 3.3e-6 from [0:inf);
parameter real load_vsg = 0.99 from (0:inf);
parameter real load_id = 97e-6 from (0:inf);
parameter real i_floor = 6e-6 from [0:inf);
parameter real load_g = 482e-6 from (0:inf);
parameter real c_gate = 0.21e-12 from [0:inf);
parameter real leak_g = 8e-8 from [0:inf);
parameter real leak_level = 1.05;

// pass device and divider
parameter real pass_vsg = 0.99 from (0:inf);
parameter real pass_vsd = 1.79 from (0:inf);
parameter real pass_id = 10e-3 from (0:inf);
parameter real pass_gm = 49e-3 from (0:inf);
parameter real pass_gds = 375e-6 from [0:inf);
parameter real cgs = 2.1e-12 from [0:inf);
parameter real cgd = 0.25e-12 from [0:inf);
parameter real r_top = 15e3 from (0:inf);
parameter real r_bot = 15e3 from (0:inf);

// output capacitor
parameter real c_load = 1e-6 from (0:inf);
parameter real r_esr = 10e-3 from (0:inf);

// replica, switches, comparator
parameter real vrep_dc = 0.76;
parameter real r_vrep = 18e3 from (0:inf);
parameter real r_switch = 200 from (0:inf);
parameter real r_hold = 320 from (0:inf);
parameter real r_reset = 3e3 from (0:inf);
parameter real vcmp = 2e-3 from (0:inf);
parameter real vlogic = 20e-3 from (0:inf);

real calibrate, run, reset, code, halfstep, vtrim, vdiff;
real vt_cs, k_cs, vt_load, k_load, vt_pass, k_pass;
real i_ota, i_cs, i_load, i_pass;

// smooth max(x, 0) with its knee width
analog function real knee;
    input x, width;
    real x, width;
    begin
        if (x > 0)
            knee = x + width * ln(1 + exp(-x / width));
        else
            knee = width * ln(1 + exp(x / width));
    end
endfunction

analog function real square;
    input x;
    real x;
    begin
        square = x * x;
    end
endfunction

analog function real level;
    input v, supply, width;
    real v, supply, width;
    begin
        level = 0.5 * (1 + tanh((v - supply / 2) / width));
    end
endfunction

analog begin
    // logic inputs at vddl levels
    calibrate = level(V(cal, gnd), V(vddl, gnd), vlogic);
    run = 1 - calibrate;
    reset = level(V(rst, gnd), V(vddl, gnd), vlogic);
    code = 32 * level(V(trim5, gnd), V(vddl, gnd), vlogic)
         + 16 * level(V(trim4, gnd), V(vddl, gnd), vlogic)
         + 8 * level(V(trim3, gnd), V(vddl, gnd), vlogic)
         + 4 * level(V(trim2, gnd), V(vddl, gnd), vlogic)
         + 2 * level(V(trim1, gnd), V(vddl, gnd), vlogic)
         + level(V(trim0, gnd), V(vddl, gnd), vlogic);
    halfstep = level(V(half, gnd), V(vddl, gnd), vlogic);

    // trim as an input offset, zero at code = trim_zero + half / 2
    vtrim = lsb * (code - trim_zero - 0.5 * halfstep);

    // first stage
    vdiff = V(ref, gnd) - V(fba, gnd) + vos + vtrim;
    i_ota = i1max * tanh(gm1 * vdiff / i1max);
    I(gnd, out1) <+ i_ota;
    I(out1, gnd) <+ V(out1, vrep) / ro1;
    I(out1, gnd) <+ c_out1 * ddt(V(out1, gnd));
    I(gnd, out1) <+ g1_vin * (V(vin, gnd) - vin_dc) + c1_vin * ddt(V(vin, gnd));

    // bias current of the ota, comparator and switches from vin, whatever the load
    I(vin, gnd) <+ i_bias;

    // second-order part of the supply coupling, s^2 k / (1 + s tau), through a
    // state node that holds 1 us times the supply slope behind the pole
    I(slope, gnd) <+ V(slope, gnd) + tau1_vin * ddt(V(slope, gnd)) - 1e-6 * ddt(V(vin, gnd));
    I(gnd, out1) <+ k1_vin / 1e-6 * ddt(V(slope, gnd));

    // output swing ends 0.2 V inside the rails
    I(out1, gnd) <+ 1e-4 * (knee(V(out1, gnd) - V(vin, gnd) + 0.2, 0.02) - knee(0.2 - V(out1, gnd), 0.02));

    // fba on ref in calibration, on the divider in run
    I(fba, ref) <+ calibrate * V(fba, ref) / r_switch;
    I(fba, fbd) <+ run * V(fba, fbd) / r_switch;
    I(fba, gnd) <+ 1e-12 * V(fba, gnd);

    // supply coupling into fba, the same form as into out1
    I(gnd, fba) <+ g_fb_vin * (V(vin, gnd) - vin_dc) + c_fb_vin * ddt(V(vin, gnd));
    I(slope_fb, gnd) <+ V(slope_fb, gnd) + tau_fb_vin * ddt(V(slope_fb, gnd)) - 1e-6 * ddt(V(vin, gnd));
    I(gnd, fba) <+ k_fb_vin / 1e-6 * ddt(V(slope_fb, gnd));

    // lag network, cz parked at vrep in calibration
    I(out1, rzd) <+ V(out1, rzd) / rz;
    I(rzd, czt) <+ run * V(rzd, czt) / r_switch;
    I(czt, gnd) <+ calibrate * (V(czt, gnd) - V(vrep, gnd)) / r_switch;
    I(czt, gnd) <+ cz * ddt(V(czt, gnd));

    // out1 reset to vrep
    I(out1, vrep) <+ reset * V(out1, vrep) / r_reset;

    // replica level
    I(vrep, gnd) <+ (V(vrep, gnd) - vrep_dc) / r_vrep;

    // each device is a square law anchored at its measured current and slope
    vt_cs = cs_vgs - 2 * cs_id / cs_gm;
    k_cs = cs_gm * cs_gm / (4 * cs_id);
    vt_load = load_vsg - 2 * load_id / load_g;
    k_load = load_g * load_g / (4 * load_id);
    vt_pass = pass_vsg - 2 * pass_id / pass_gm;
    k_pass = pass_gm * pass_gm / (4 * pass_id);

    // stage2, common source into the diode load at vin and the floor current beside it
    i_cs = run * k_cs * square(knee(V(out1, gnd) - vt_cs, 0.01))
         * exp(cs_gds / cs_id * (V(gate, gnd) - cs_vds)) * tanh(V(gate, gnd) / 0.05);
    i_load = k_load * square(knee(V(vin, gate) - vt_load, 0.01)) * tanh(V(vin, gate) / 0.05);
    I(gate, gnd) <+ i_cs;
    I(vin, gate) <+ i_load;
    I(vin, gate) <+ run * i_floor * tanh(V(vin, gate) / 0.05);
    I(gate, gnd) <+ c_gate * ddt(V(gate, gnd));

    // keeps the gate defined when every device on it is off
    I(vin, gate) <+ 1e-9 * V(vin, gate);

    // leakage of the out1 clamp and switches in run, linear about the operating point
    I(out1, gnd) <+ run * leak_g * (V(out1, gnd) - leak_level);

    // gate hold in calibration
    I(vin, gate) <+ calibrate * V(vin, gate) / r_hold;

    // pass device
    i_pass = k_pass * square(knee(V(vin, gate) - vt_pass, 0.01))
           * exp(pass_gds / pass_id * (V(vin, vout) - pass_vsd)) * tanh(V(vin, vout) / 0.05);
    I(vin, vout) <+ i_pass;
    I(gate, vin) <+ cgs * ddt(V(gate, vin));
    I(gate, vout) <+ cgd * ddt(V(gate, vout));

    // divider and output capacitor
    I(vout, fbd) <+ V(vout, fbd) / r_top;
    I(fbd, gnd) <+ V(fbd, gnd) / r_bot;
    I(vout, esr) <+ c_load * ddt(V(vout, esr));
    I(esr, gnd) <+ V(esr, gnd) / r_esr;

    // comparator decision, high when out1 is above vrep
    V(dout, gnd) <+ V(vddl, gnd) / 2 * (1 + tanh(V(out1, vrep) / vcmp));
end

endmodule
