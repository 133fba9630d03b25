`timescale 1ps / 1fs

// the channel as a 4-path filter in its baseband equivalent. the tx set samples tx in
// quadrature onto one complex state z, whose pole has the half width b and sits fc - clock
// away from the clock:
//
//   dz/dt = -2*pi*(b - j*(fc - clock))*z + 2*pi*b*drive*x(t)*s(t),  s(t) = exp(-j*k*pi/2) in TX phase k
//
// and the rx set, later by tau, reads it back out through the coupling:
//
//   rx(t) = Re{z(t)*exp(j*k*pi/2)}*coupling                          in RX phase k
//
// near the clock this gives T(f) = (4/pi^2)*drive*coupling*exp(-j*2*pi*clock*tau)/(1 + j*(f - fc)/b),
// so drive*coupling = g*pi^2/4 and tau = -theta/(2*pi*clock) reproduce the canceller's one-pole
// transfer g*exp(j*theta)/(1 + j*(f - fc)/b). g, theta, fc and b follow the codes as in the
// setting solver, from the constants of the block runs at its corner.
//
// tx is sampled on each rising edge of sample, a whole number of steps after time 0, and is
// taken as linear between samples. rx is the mean over one step, whose middle is rx_time.

module canceller #(
    parameter string CONSTANTS = "",
    parameter int STEPS = 64
) (
    input  var real    tx,
    input  logic [4:0] att,
    input  logic [2:0] cc,
    input  logic [4:0] cb,
    input  logic [1:0] quad,
    input  logic [4:0] fine,
    input  logic [2:0] shift,
    input  logic       shift_dn,
    input  logic       en,
    output logic       sample,
    output real        step_s,
    output real        rx,
    output real        rx_time,
    output real        gain,
    output real        phase_deg,
    output real        centre_hz,
    output real        halfwidth_hz
);
    localparam real PI = 3.14159265358979323846;

    // constants
    real clock_hz, reference_gain, reference_phase, reference_centre, reference_halfwidth;
    real c0_units, zero_offset_hz, shift_hz, shift_conductance, quad_step_deg;
    int  reference_code[7];
    real att_gain[32], att_conductance[32], fine_phase[32], cc_gain[8];
    bit  loaded = 0;

    localparam int KEY_COUNT = 15;
    string keys[KEY_COUNT] = '{"clock_hz", "gain", "phase_deg", "centre_hz", "halfwidth_hz", "c0_units",
        "zero_offset_hz", "shift_hz", "shift_conductance", "quad_step_deg", "reference", "att_gain",
        "att_conductance", "fine_phase_deg", "cc_gain"};
    int lengths[KEY_COUNT] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 7, 32, 32, 32, 8};
    bit seen[KEY_COUNT];

    task automatic read_constants();
        string path, key, rest;
        int handle, index;
        real value;
        path = CONSTANTS;
        void'($value$plusargs("constants=%s", path));
        if (path == "") $fatal(1, "canceller: no constants file (CONSTANTS or +constants=PATH)");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "canceller: cannot open %s", path);
        while ($fscanf(handle, "%s", key) == 1) begin
            if (key.substr(0, 0) == "#") begin
                void'($fgets(rest, handle));
                continue;
            end
            index = -1;
            for (int i = 0; i < KEY_COUNT; i++) if (keys[i] == key) index = i;
            if (index < 0) $fatal(1, "canceller: %s has the unknown key %s", path, key);
            if (seen[index]) $fatal(1, "canceller: %s has %s twice", path, key);
            seen[index] = 1;
            for (int i = 0; i < lengths[index]; i++) begin
                if ($fscanf(handle, "%f", value) != 1) $fatal(1, "canceller: %s: %s is short of numbers", path, key);
                case (index)
                    0:  clock_hz = value;
                    1:  reference_gain = value;
                    2:  reference_phase = value;
                    3:  reference_centre = value;
                    4:  reference_halfwidth = value;
                    5:  c0_units = value;
                    6:  zero_offset_hz = value;
                    7:  shift_hz = value;
                    8:  shift_conductance = value;
                    9:  quad_step_deg = value;
                    10: reference_code[i] = int'(value);
                    11: att_gain[i] = value;
                    12: att_conductance[i] = value;
                    13: fine_phase[i] = value;
                    14: cc_gain[i] = value;
                endcase
            end
        end
        $fclose(handle);
        for (int i = 0; i < KEY_COUNT; i++) if (!seen[i]) $fatal(1, "canceller: %s has no %s", path, keys[i]);
        if (clock_hz <= 0.0 || reference_halfwidth <= 0.0 || c0_units <= 0.0)
            $fatal(1, "canceller: %s: clock_hz, halfwidth_hz and c0_units must be positive", path);
        loaded = 1;
    endtask

    // the one-pole parameters at the codes, as the setting solver has them
    function automatic real scale(int code);
        return (c0_units + reference_code[2]) / (c0_units + code);
    endfunction

    function automatic real conductance(int att_code, int shift_code);
        return att_conductance[att_code] + shift_conductance * (shift_code - reference_code[5]);
    endfunction

    function automatic real wrap(real degrees);
        return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    endfunction

    // time-domain state
    real period, step, decay_re, decay_im, input_weight, coupling, lag;
    real z_re = 0.0, z_im = 0.0, x_last = 0.0;
    real share[4];
    longint n = 0;

    always @(att, cc, cb, quad, fine, shift, shift_dn, en, loaded) begin
        if (!loaded || !en) begin
            gain = 0.0;
            phase_deg = 0.0;
            centre_hz = loaded ? clock_hz : 0.0;
            halfwidth_hz = 0.0;
        end else begin
            gain = reference_gain * att_conductance[att] / conductance(att, shift)
                 * att_gain[att] / att_gain[reference_code[0]] * cc_gain[cc] / cc_gain[reference_code[1]];
            phase_deg = wrap(reference_phase + (int'(quad) - reference_code[3]) * quad_step_deg
                 + fine_phase[fine] - fine_phase[reference_code[4]]);
            centre_hz = clock_hz + (zero_offset_hz + (shift_dn ? -1.0 : 1.0) * shift * shift_hz) * scale(cb);
            halfwidth_hz = reference_halfwidth * conductance(att, shift)
                 / conductance(reference_code[0], reference_code[5]) * scale(cb);
        end
        if (loaded) begin
            period = 1.0 / clock_hz;
            step = period / STEPS;
            decay_re = $exp(-2.0 * PI * halfwidth_hz * step) * $cos(2.0 * PI * (centre_hz - clock_hz) * step);
            decay_im = $exp(-2.0 * PI * halfwidth_hz * step) * $sin(2.0 * PI * (centre_hz - clock_hz) * step);
            input_weight = PI * halfwidth_hz * step;
            coupling = gain * PI * PI / 4.0;
            lag = -phase_deg / 360.0 * period;
            lag = lag - period * $floor(lag / period);
            step_s = step;
        end
    end

    // phase k of a set at time t, and the share of [from, to) that each phase holds
    function automatic int phase_at(real t);
        return int'($floor(4.0 * t / period)) & 3;
    endfunction

    task automatic shares(real from, real to);
        real point, next;
        for (int k = 0; k < 4; k++) share[k] = 0.0;
        point = from;
        while (point < to) begin
            next = ($floor(4.0 * point / period + 1e-9) + 1.0) * period / 4.0;
            if (next > to) next = to;
            share[phase_at(0.5 * (point + next))] += (next - point) / step;
            point = next;
        end
    endtask

    initial begin
        real x, zn_re, zn_im, out_re, out_im, c, s;
        sample = 0;
        rx = 0.0;
        rx_time = 0.0;
        read_constants();
        #0;
        forever begin
            #(n * step * 1e12 - $realtime) sample = 1;
            #(step * 0.5e12) sample = 0;
            x = tx;
            if (n > 0 && en) begin
                // tx phase over the step just ended; phases are STEPS/4 steps long and start on a step
                c = $cos(phase_at((n - 0.5) * step) * PI / 2.0);
                s = -$sin(phase_at((n - 0.5) * step) * PI / 2.0);
                zn_re = decay_re * z_re - decay_im * z_im + input_weight * ((decay_re * c - decay_im * s) * x_last + c * x);
                zn_im = decay_re * z_im + decay_im * z_re + input_weight * ((decay_re * s + decay_im * c) * x_last + s * x);

                // read-out over the same step by the rx set, later by lag
                shares((n - 1) * step - lag, n * step - lag);
                out_re = share[0] - share[2];
                out_im = share[1] - share[3];
                rx = coupling * (0.5 * (z_re + zn_re) * out_re - 0.5 * (z_im + zn_im) * out_im);
                z_re = zn_re;
                z_im = zn_im;
            end else begin
                z_re = 0.0;
                z_im = 0.0;
                rx = 0.0;
            end
            rx_time = (n - 0.5) * step;
            x_last = x;
            n++;
        end
    end
endmodule
