// kadwakebuffer core as a follower OTA: static error, slew, two poles and output limits
`include "constants.vams"
`include "disciplines.vams"

module kadwakebuffer_core(vdda, vss, ibias, vinp, vinn, outa, en, en_b, opened);
    inout vdda, vss, ibias, vinp, vinn, outa, en, en_b, opened;
    electrical vdda, vss, ibias, vinp, vinn, outa, en, en_b, opened;
    electrical drive;

    // transconductor and poles
    parameter real islew = 20e-6 from (0:inf);
    parameter real gm = 100e-6 from (0:inf);
    parameter real a0 = 1e4 from (1:inf);
    parameter real fp2 = 50e6 from (0:inf);
    parameter real c = 2e-12 from (0:inf);

    // static error against output level, a polynomial in (v(outa) - vmid) / vhalf
    parameter real vmid = 1.1;
    parameter real vhalf = 0.6 from (0:inf);
    parameter real e0 = 0;
    parameter real e1 = 0;
    parameter real e2 = 0;
    parameter real e3 = 0;
    parameter real e4 = 0;
    parameter real e5 = 0;
    parameter real e6 = 0;
    parameter real e7 = 0;

    // output limits
    parameter real vlo = 0.1;
    parameter real vhi = 3.2;
    parameter real gclamp = 1e-3 from (0:inf);
    parameter real vsoft = 20e-3 from (0:inf);

    // enables, power-down clamp and reference input
    parameter real ven = 0.5 from (0:inf);
    parameter real gdown = 100e-6 from [0:inf);
    parameter real gbias = 6e-6 from [0:inf);

    real level, error, vd, enable, down, target, rout, high, low;

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog begin
        level = (V(outa, vss) - vmid) / vhalf;
        error = e0 + level * (e1 + level * (e2 + level * (e3 + level * (e4 + level * (e5 + level * (e6 + level * e7))))));
        vd = V(vinp, vss) - V(vinn, vss) - error;

        // en is at VDDA and en_b at VSS when awake, so their difference swings by twice the supply.
        enable = 0.5 * (1 + tanh(V(en, en_b) / ven));
        down = (1 - enable) * 0.5 * (1 + tanh((V(opened, vss) - 0.5 * V(vdda, vss)) / ven));

        // transconductor with its slew limit
        target = enable * islew * tanh(gm * vd / islew);

        // The second pole acts on the output current. The node holds that current divided by gm,
        // so its voltage is of the order of vd and the simulator's tolerances suit it.
        I(drive, vss) <+ gm * V(drive, vss) - target;
        I(drive, vss) <+ gm / (`M_TWO_PI * fp2) * ddt(V(drive, vss));

        // dominant pole
        rout = a0 / gm;
        I(vss, outa) <+ gm * V(drive, vss);
        I(outa, vss) <+ V(outa, vss) / rout;
        I(outa, vss) <+ c * ddt(V(outa, vss));

        // Output limits belong to the awake output stage, so asleep they let the clamp take OUTA to VSS.
        high = softplus((V(outa, vss) - vhi) / vsoft);
        low = softplus((vlo - V(outa, vss)) / vsoft);
        I(outa, vss) <+ enable * gclamp * vsoft * (high - low);

        // power-down clamp
        I(outa, vss) <+ gdown * down * V(outa, vss);

        // The bench's reference current needs a path, so IBIAS sees about the bias diode's conductance at 5 uA.
        I(ibias, vss) <+ gbias * V(ibias, vss);
    end
endmodule
