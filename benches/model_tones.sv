`timescale 1ps / 1fs

// the model's transfer at a set of tones, each read over a window of whole cycles
module model_tones;
    localparam real PI = 3.14159265358979323846;
    localparam int MOST = 128;

    real tx, rx, rx_time, step_s, gain, phase_deg, centre_hz, halfwidth_hz;
    logic sample;
    logic [4:0] att, cb, fine;
    logic [2:0] cc, shift;
    logic [1:0] quad;
    logic shift_dn, en;

    canceller dut (.tx(tx), .att(att), .cc(cc), .cb(cb), .quad(quad), .fine(fine), .shift(shift),
        .shift_dn(shift_dn), .en(en), .sample(sample), .step_s(step_s), .rx(rx), .rx_time(rx_time),
        .gain(gain), .phase_deg(phase_deg), .centre_hz(centre_hz), .halfwidth_hz(halfwidth_hz));

    real frequency[MOST], amplitude[MOST], sum_re[MOST], sum_im[MOST];
    int count = 0;
    real settle, window;
    string tones, output_path;

    function automatic int code(string name, int width);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model_tones: no +%s", name);
        if (value < 0 || value >= (1 << width)) $fatal(1, "model_tones: %s = %0d is out of range", name, value);
        return value;
    endfunction

    initial begin
        int handle;
        real f, a;
        att = code("att", 5);
        cc = code("cc", 3);
        cb = code("cb", 5);
        quad = code("quad", 2);
        fine = code("fine", 5);
        shift = code("shift", 3);
        shift_dn = code("dn", 1);
        en = 1;
        tx = 0.0;
        if (!$value$plusargs("tones=%s", tones)) $fatal(1, "model_tones: no +tones");
        if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model_tones: no +out");
        if (!$value$plusargs("settle=%f", settle)) $fatal(1, "model_tones: no +settle");
        if (!$value$plusargs("window=%f", window)) $fatal(1, "model_tones: no +window");
        handle = $fopen(tones, "r");
        if (handle == 0) $fatal(1, "model_tones: cannot open %s", tones);
        while ($fscanf(handle, "%f %f", f, a) == 2) begin
            if (count == MOST) $fatal(1, "model_tones: more than %0d tones", MOST);
            frequency[count] = f;
            amplitude[count] = a;
            sum_re[count] = 0.0;
            sum_im[count] = 0.0;
            count++;
        end
        $fclose(handle);
        if (count == 0) $fatal(1, "model_tones: %s holds no tone", tones);
    end

    // drive at each whole step
    always @(posedge sample) begin
        real t, value;
        t = $realtime * 1e-12;
        value = 0.0;
        for (int i = 0; i < count; i++) value += amplitude[i] * $cos(2.0 * PI * frequency[i] * t);
        tx = value;
    end

    // each output step lies wholly inside the window or outside it
    always @(rx_time) begin
        if (rx_time - 0.5 * step_s >= settle - 1e-15 && rx_time + 0.5 * step_s <= settle + window + 1e-15)
            for (int i = 0; i < count; i++) begin
                sum_re[i] += rx * $cos(2.0 * PI * frequency[i] * rx_time) * step_s;
                sum_im[i] -= rx * $sin(2.0 * PI * frequency[i] * rx_time) * step_s;
            end
        if (rx_time > settle + window) finish();
    end

    // the mean over a step takes sinc(pi f step) off a tone, put back here
    task automatic finish();
        int handle;
        real x, correction;
        handle = $fopen(output_path, "w");
        if (handle == 0) $fatal(1, "model_tones: cannot write %s", output_path);
        $fdisplay(handle, "# frequency_hz real imaginary: rx over tx emf of the model, step %g s", step_s);
        for (int i = 0; i < count; i++) begin
            x = PI * frequency[i] * step_s;
            correction = x / $sin(x);
            $fdisplay(handle, "%.9e %.9e %.9e", frequency[i],
                2.0 * sum_re[i] / window / amplitude[i] * correction,
                2.0 * sum_im[i] / window / amplitude[i] * correction);
        end
        $fclose(handle);
        $finish;
    endtask
endmodule
