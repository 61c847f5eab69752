// kadwakebuffer core as a follower OTA
`include "constants.vams"
`include "disciplines.vams"

// The card is fitted in one settling mode, so fast and fast_b are only carried for the pin order.
module kadwakebuffer_core(vdda, vss, ibias, vinp, vinn, outa, en_b, fast, fast_b, opened, awake, awake_b);
    inout vdda, vss, ibias, vinp, vinn, outa, en_b, fast, fast_b, opened, awake, awake_b;
    electrical vdda, vss, ibias, vinp, vinn, outa, en_b, fast, fast_b, opened, awake, awake_b;
    electrical drive, lag, tail;

    // transconductor and poles
    parameter real islew = 20e-6 from (0:inf);
    parameter real ctail = 0 from [0:inf);
    parameter real gm = 100e-6 from (0:inf);
    parameter real a0 = 1e4 from (1:inf);
    parameter real fp2 = 50e6 from (0:inf);
    parameter real c = 2e-12 from (0:inf);

    // static error, a cubic in the output level over the input range
    parameter real vmid = 1.1;
    parameter real vhalf = 0.6 from (0:inf);
    parameter real e0 = 0;
    parameter real e1 = 0;
    parameter real e2 = 0;
    parameter real e3 = 0;

    // output limits, each carrying the slew current at its knee
    parameter real vlo = 0.1;
    parameter real vsoft_lo = 20e-3 from (0:inf);
    parameter real vhi = 3.2;
    parameter real vsoft_hi = 20e-3 from (0:inf);

    // supply and bias start-up
    parameter real isupply = 50e-6 from [0:inf);
    parameter real tau_bias = 1e-6 from (0:inf);
    // The bias turns on over about a fifth of tau_bias, after a delay of tau_bias ln 2, much as
    // the OTA's drive appears at once when the last of its three bias lines comes up.
    parameter real wbias = 0.05 from (0:0.5);
    parameter real tau_off = 10e-9 from (0:inf);

    // bias hold, power-down clamp and reference input
    // The logic band is narrow, so that a pin at either rail reads fully on or off and the
    // clamp leaves no trace on the awake follower.
    parameter real ven = 0.1 from (0:inf);
    parameter real rlogic = 10e3 from (0:inf);
    parameter real gdown = 100e-6 from [0:inf);
    parameter real gbias = 6e-6 from [0:inf);

    real level, error, vd, asleep, enable, down, bias, span, steer, common, target, rout, high, low;

    // logic level of a pin against half of VDDA, 0 to 1
    analog function real high_level;
        input x, supply, width;
        real x, supply, width;
        high_level = 0.5 * (1 + tanh((x - 0.5 * supply) / width));
    endfunction

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog begin
        // The error is held at its end values outside the range, where no fit is made.
        level = min(max((V(outa, vss) - vmid) / vhalf, -1), 1);
        error = e0 + level * (e1 + level * (e2 + level * e3));
        vd = V(vinp, vss) - V(vinn, vss) - error;

        // The bias stays on until en_b is high and the gate reports itself open.
        asleep = high_level(V(en_b, vss), V(vdda, vss), ven) * high_level(V(opened, vss), V(vdda, vss), ven);
        enable = 1 - asleep;
        down = asleep * high_level(V(opened, vss), V(vdda, vss), ven);

        // awake and its inverse for the mode's shifter, each through a logic gate's resistance
        I(awake, vss) <+ (V(awake, vss) - enable * V(vdda, vss)) / rlogic;
        I(awake_b, vss) <+ (V(awake_b, vss) - asleep * V(vdda, vss)) / rlogic;

        // bias start-up
        // lag follows enable with tau_bias, and falls within tau_off as the clamps take the bias lines.
        I(lag, vss) <+ (V(lag, vss) - enable) * (enable + asleep * tau_bias / tau_off);
        I(lag, vss) <+ tau_bias * ddt(V(lag, vss));
        span = tanh(0.5 / wbias);
        bias = (tanh((V(lag, vss) - 0.5) / wbias) + span) / (2 * span);

        // transconductor with its slew limit
        // Once the pair is steered, its common source follows the lower input, and charging its
        // capacitance takes current from the tail. The tail node holds that current as a share of
        // islew, because ddt() inside the product stopped the wake at its enable edge.
        steer = tanh(gm * vd / islew);
        common = 0.5 * (V(vinp, vss) + V(vinn, vss)) - 0.5 * (V(vinp, vss) - V(vinn, vss)) * steer;
        I(tail, vss) <+ islew * V(tail, vss);
        I(tail, vss) <+ -ctail * ddt(common);
        target = bias * islew * (1 - V(tail, vss)) * steer;

        // The second pole acts on the output current. The node holds that current divided by gm,
        // so its voltage is of the order of vd and the simulator's tolerances suit it.
        I(drive, vss) <+ gm * V(drive, vss) - target;
        I(drive, vss) <+ gm / (`M_TWO_PI * fp2) * ddt(V(drive, vss));

        // dominant pole, with the output current drawn from VDDA
        rout = a0 / gm;
        I(vdda, outa) <+ gm * V(drive, vss);
        I(outa, vss) <+ V(outa, vss) / rout;
        I(outa, vss) <+ c * ddt(V(outa, vss));

        // quiescent supply current
        I(vdda, vss) <+ bias * isupply;

        // Output limits belong to the awake output stage, so asleep they let the clamp take OUTA to VSS.
        high = softplus((V(outa, vss) - vhi) / vsoft_hi);
        low = softplus((vlo - V(outa, vss)) / vsoft_lo);
        I(outa, vss) <+ bias * islew * (high - low) / ln(2);

        // power-down clamp
        I(outa, vss) <+ gdown * down * V(outa, vss);

        // The bench's reference current needs a path, so IBIAS sees about the bias diode's conductance at 5 uA.
        I(ibias, vss) <+ gbias * V(ibias, vss);
    end
endmodule
