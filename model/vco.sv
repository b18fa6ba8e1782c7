// LC oscillator: each band's tuning curve, pushing and drift; phase as a real
//
//   f = f_band(vctrl) + pushing (vdda - vdd) + drift (temp - temp_c)
//
// The phase is integrated from edge to edge. Over each step f is taken on the tangent of the
// band's curve at the step's start, and vctrl in the filter's closed form, so
//   dphase = f(v0) h + K(v0) (int vctrl dt - v0 h)
// and the time of the next half cycle is solved from it by Newton's method. A filter, band or
// enable event wakes the oscillator, which integrates up to it and solves again.

`timescale 1ps / 1fs

module vco (
    input  logic [3:0] band,
    input  logic       en,
    input  real        vdda,
    input  real        temp,
    input  real        seg_t0, seg_p, seg_q, seg_r1, seg_r2, seg_l1, seg_l2,
    input  int         seg_id,
    output logic       osc,
    // for the benches: phase (cycles) at t_last, frequency and vctrl there
    output real        phase,
    output real        t_last,
    output real        freq,
    output real        vctrl
);

    localparam int BANDS = 16;

    real volts[BANDS][], hertz[BANDS][];
    real vdd, temp_c, pushing, drift;

    // the filter segment and band in use since t_last
    real s_t0, s_p, s_q, s_r1, s_r2, s_l1, s_l2;
    logic [3:0] s_band;
    real s_volts[], s_hertz[];

    initial begin
        if (rnm::length("vco.bands") != BANDS) $fatal(1, "vco: vco.bands has %0d bands, %0d needed", rnm::length("vco.bands"), BANDS);
        for (int entry = 0; entry < BANDS; entry++) begin
            string key;
            int number;
            real v[], f[];
            key = $sformatf("vco.bands.%0d", entry);
            number = int'(rnm::get({key, ".band"}));
            if (number < 0 || number >= BANDS) $fatal(1, "vco: band number %0d", number);
            rnm::list({key, ".vctrl"}, v, 1'b1);
            rnm::list({key, ".f_osc_hz"}, f, 1'b1);
            if (v.size() != f.size()) $fatal(1, "vco: band %0d: vctrl and f_osc_hz differ in length", number);
            volts[number] = v;
            hertz[number] = f;
        end
        foreach (volts[b]) if (volts[b].size() == 0) $fatal(1, "vco: band %0d missing", b);
        vdd = rnm::get("vdd");
        temp_c = rnm::get("temp_c");
        pushing = rnm::get("vco.pushing_hz_per_v");
        drift = rnm::get("vco.drift_hz_per_k");
    end

    function automatic real decay(real rate, real h);
        return $exp(-rate * h);
    endfunction

    function automatic real v_at(real t);
        real h;
        h = t - s_t0;
        return s_p + s_q * h + s_r1 * decay(s_l1, h) + s_r2 * decay(s_l2, h);
    endfunction

    // integral of vctrl from ta to tb
    function automatic real v_integral(real ta, real tb);
        real ha, hb;
        ha = ta - s_t0;
        hb = tb - s_t0;
        return s_p * (hb - ha) + s_q * (hb * hb - ha * ha) / 2
             + s_r1 * (decay(s_l1, ha) - decay(s_l1, hb)) / s_l1
             + s_r2 * (decay(s_l2, ha) - decay(s_l2, hb)) / s_l2;
    endfunction

    function automatic real f_at(real v);
        return rnm::curve(s_volts, s_hertz, v) + pushing * (vdda - vdd) + drift * (temp - temp_c);
    endfunction

    function automatic real k_at(real v);
        return rnm::slope(s_volts, s_hertz, v);
    endfunction

    // phase gained from t_last over h
    function automatic real gain(real h, real v0, real f0, real k0);
        return f0 * h + k0 * (v_integral(t_last, t_last + h) - v0 * h);
    endfunction

    function automatic real time_to(real wanted);
        real v0, f0, k0, h;
        v0 = v_at(t_last);
        f0 = f_at(v0);
        k0 = k_at(v0);
        if (f0 <= 0.0) $fatal(1, "vco: frequency %g Hz at vctrl %g V, band %0d", f0, v0, s_band);
        h = wanted / f0;
        repeat (6) h -= (gain(h, v0, f0, k0) - wanted) / (f0 + k0 * (v_at(t_last + h) - v0));
        return h;
    endfunction

    function automatic void advance();
        real h, v0;
        h = rnm::now() - t_last;
        v0 = v_at(t_last);
        if (h > 0.0) phase += gain(h, v0, f_at(v0), k_at(v0));
        t_last = rnm::now();
        vctrl = v_at(t_last);
        freq = f_at(vctrl);
    endfunction

    function automatic void take_inputs();
        s_t0 = seg_t0;
        s_p = seg_p;
        s_q = seg_q;
        s_r1 = seg_r1;
        s_r2 = seg_r2;
        s_l1 = seg_l1;
        s_l2 = seg_l2;
        if (band != s_band || s_volts.size() == 0) begin
            s_band = band;
            s_volts = volts[band];
            s_hertz = hertz[band];
        end
    endfunction

    event due;
    int generation = 0;

    initial begin
        real target, h;
        osc = 1'b0;
        phase = 0.0;
        t_last = 0.0;
        #0;
        take_inputs();
        vctrl = v_at(0.0);
        forever begin
            if (!en) begin
                osc = 1'b0;
                @(en);
                t_last = rnm::now();
                take_inputs();
                continue;
            end

            // next half cycle: rising edges at whole cycles
            target = $floor(phase * 2 + 1e-9) / 2 + 0.5;
            h = time_to(target - phase);
            // a timer of an earlier solve finds the generation moved on and stays silent
            // (disable fork leaks its processes in Verilator, so it is not used)
            generation++;
            fork
                automatic int mine = generation;
                begin
                    #(h * 1e12);
                    if (mine == generation) -> due;
                end
            join_none
            @(due, seg_id, band, en);
            advance();
            take_inputs();
            // the event grid is 1 fs, a few millionths of a cycle
            if (phase >= target - 1e-5) begin
                phase = target;
                osc = ($floor(target) == target);
            end
        end
    end

    always @(band) assert (!$isunknown(band)) else $error("vco: unknown band");

endmodule
