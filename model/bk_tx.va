`include "constants.vams"
`include "disciplines.vams"

module bk_tx(KEY, VDDA, VSS, ENV, OUT);
    input KEY;
    inout VDDA, VSS;
    output ENV, OUT;
    electrical KEY, VDDA, VSS, ENV, OUT;

    // states, one node each: smoothed key, its delayed copy, tank envelope, buffer keying
    electrical key, late, tank, buffer;

    // carrier, used by OUT only
    parameter real freq = 433e6 from (0:inf);
    // steady tank envelope, differential peak (V)
    parameter real amp = 0.86 from (0:inf);
    // tank envelope that the kick leaves at a rising key (V)
    parameter real kick = 0.3 from (0:inf);
    // logistic growth constant while keyed, and ring-down constant once the key is low (s)
    parameter real tau_g = 6e-9 from (0:inf);
    parameter real tau_d = 7e-9 from (0:inf);

    // buffer keyed on: small-signal gain from tank to output, the output it saturates at, and the
    // sharpness of that knee
    parameter real gain = 0.48 from (0:inf);
    parameter real sat = 0.37 from (0:inf);
    parameter real knee = 4 from [1:inf);
    // buffer keyed off: gain of the leak through the off followers
    parameter real leak = 0.04 from [0:inf);
    // buffer switching constant (s)
    parameter real tau_b = 0.25e-9 from (0:inf);

    // VDDA current keyed on and keyed off (A)
    parameter real i_on = 10e-3 from [0:inf);
    parameter real i_off = 1.5e-6 from [0:inf);

    // key smoothing: tanh width about VDDA/2 (V) and first-order lag (s)
    parameter real key_width = 0.02 from (0:inf);
    parameter real key_tau = 50e-12 from (0:inf);
    // kick: a rising key opens a window of about kick_tau in which the tank envelope is pulled up
    // to the kick level, leaving exp(-kick_gain) of the gap
    parameter real kick_tau = 0.2e-9 from (0:inf);
    parameter real kick_gain = 10 from (0:inf);

    real key_in, k, rising, a, b, drive, keyed, off;

    analog begin
        key_in = 0.5 * (1 + tanh((V(KEY, VSS) - 0.5 * V(VDDA, VSS)) / key_width));
        k = V(key);
        a = V(tank);
        b = V(buffer);

        // smoothed key, and a delayed copy that trails it for about kick_tau after a rising edge
        I(key) <+ ddt(key_tau * V(key)) - (key_in - k);
        I(late) <+ ddt(kick_tau * V(late)) - (k - V(late));
        rising = max(k - V(late), 0);

        // tank envelope: logistic growth keyed, ring-down unkeyed, kick on every rising edge
        I(tank) <+ ddt(tau_g * V(tank))
            - k * max(a, 0) * (1 - a / amp)
            + (1 - k) * a * tau_g / tau_d
            - tau_g * kick_gain / kick_tau * rising * max(kick - a, 0);

        // buffer keying follows the smoothed key
        I(buffer) <+ ddt(tau_b * V(buffer)) - (k - b);

        // output envelope, differential peak
        drive = gain * max(a, 0);
        keyed = drive / pow(1 + pow(drive / sat, knee), 1 / knee);
        off = leak * max(a, 0);
        V(ENV, VSS) <+ b * keyed + (1 - b) * off;

        // carrier, resolved only where the time step is held below a tenth of its period
        V(OUT, VSS) <+ V(ENV, VSS) * sin(2 * `M_PI * freq * $abstime);

        // supply
        I(VDDA, VSS) <+ i_off + (i_on - i_off) * b;
    end
endmodule
