// Third-order passive loop filter, solved exactly between pump events
//
//   C1 dvc1/dt   = (v1 - vc1) / R1
//   C2 dv1/dt    = i - (v1 - vc1) / R1 - (v1 - vctrl) / R3
//   C3 dvctrl/dt = (v1 - vctrl) / R3
//
// that is C dx/dt = -G x + b i. With S = C^-1/2 G C^-1/2 = Q L Q' (symmetric, found once by
// Jacobi rotations) the modes y = Q' C^1/2 x obey dy/dt = -l y + beta i, with beta = Q' C^-1/2 b,
// so over a step h at constant current y(h) = y e^-lh + beta i (1 - e^-lh) / l, and exactly
// beta i h for the mode with l = 0 (the network has no path to ground). Between events vctrl is
//   vctrl(t0 + h) = p + q h + r1 e^-l1 h + r2 e^-l2 h,
// which the oscillator integrates in closed form. A preset holds all three nodes at its voltage.

`timescale 1ps / 1fs

module lf (
    input  real        current,
    input  logic [1:0] pre,
    output real        v1,
    output real        vctrl,
    // vctrl from seg_t0 on
    output real        seg_t0, seg_p, seg_q, seg_r1, seg_r2, seg_l1, seg_l2,
    output int         seg_id
);

    real r1, c1, c2, r3, c3;
    real preset_v[];
    real q[3][3];           // eigenvectors, columns
    real l[3];              // eigenvalues
    real beta[3];
    real to_node[3][3];     // C^-1/2 Q: modes to node voltages
    real y[3];              // modes at seg_t0
    real i_now;
    logic [1:0] pre_now;
    int zero_mode;

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic void eigen(input real s[3][3], output real vectors[3][3], output real values[3]);
        real a[3][3];
        a = s;
        foreach (vectors[row, column]) vectors[row][column] = (row == column) ? 1.0 : 0.0;
        for (int sweep = 0; sweep < 50; sweep++) begin
            real off;
            off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
            if (off < 1e-30 * (a[0][0] * a[0][0] + a[1][1] * a[1][1] + a[2][2] * a[2][2])) break;
            for (int m = 0; m < 2; m++)
                for (int n = m + 1; n < 3; n++) begin
                    real theta, t, c, s_, amm, ann, amn;
                    if (a[m][n] == 0.0) continue;
                    theta = (a[n][n] - a[m][m]) / (2 * a[m][n]);
                    t = (theta >= 0 ? 1.0 : -1.0) / (magnitude(theta) + $sqrt(theta * theta + 1));
                    c = 1 / $sqrt(t * t + 1);
                    s_ = t * c;
                    amm = a[m][m];
                    ann = a[n][n];
                    amn = a[m][n];
                    a[m][m] = amm - t * amn;
                    a[n][n] = ann + t * amn;
                    a[m][n] = 0.0;
                    a[n][m] = 0.0;
                    for (int k = 0; k < 3; k++) begin
                        real akm, akn, vkm, vkn;
                        if (k != m && k != n) begin
                            akm = a[k][m];
                            akn = a[k][n];
                            a[k][m] = c * akm - s_ * akn;
                            a[m][k] = a[k][m];
                            a[k][n] = s_ * akm + c * akn;
                            a[n][k] = a[k][n];
                        end
                        vkm = vectors[k][m];
                        vkn = vectors[k][n];
                        vectors[k][m] = c * vkm - s_ * vkn;
                        vectors[k][n] = s_ * vkm + c * vkn;
                    end
                end
        end
        foreach (values[k]) values[k] = a[k][k];
    endfunction

    initial begin
        real g[3][3], s[3][3], cap[3], start_v;
        r1 = rnm::get("lf.r1");
        c1 = rnm::get("lf.c1");
        c2 = rnm::get("lf.c2");
        r3 = rnm::get("lf.r3");
        c3 = rnm::get("lf.c3");
        rnm::list("lf.preset_v", preset_v);
        if (preset_v.size() != 3) $fatal(1, "lf: lf.preset_v has %0d voltages, 3 needed", preset_v.size());
        if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0) $fatal(1, "lf: a non-positive R or C");

        cap = '{c1, c2, c3};
        g = '{'{1 / r1, -1 / r1, 0.0}, '{-1 / r1, 1 / r1 + 1 / r3, -1 / r3}, '{0.0, -1 / r3, 1 / r3}};
        foreach (s[row, column]) s[row][column] = g[row][column] / $sqrt(cap[row] * cap[column]);
        eigen(s, q, l);

        zero_mode = 0;
        foreach (l[k]) if (magnitude(l[k]) < magnitude(l[zero_mode])) zero_mode = k;
        l[zero_mode] = 0.0;
        foreach (beta[k]) beta[k] = q[1][k] / $sqrt(c2);
        foreach (to_node[row, k]) to_node[row][k] = q[row][k] / $sqrt(cap[row]);

        // a bench may start the filter at a lock point (+lf_start_v)
        start_v = preset_v[1];
        void'($value$plusargs("lf_start_v=%f", start_v));
        i_now = 0.0;
        pre_now = 2'd0;
        set_nodes(start_v);
        seg_id = 0;
        publish();
    end

    function automatic void set_nodes(real volts);
        real node[3];
        node = '{volts, volts, volts};
        foreach (y[k]) begin
            y[k] = 0.0;
            for (int row = 0; row < 3; row++) y[k] += q[row][k] * $sqrt(c_of(row)) * node[row];
        end
    endfunction

    function automatic real c_of(int row);
        return row == 0 ? c1 : row == 1 ? c2 : c3;
    endfunction

    function automatic real node(int row);
        real v;
        v = 0.0;
        foreach (y[k]) v += to_node[row][k] * y[k];
        return v;
    endfunction

    // modes from seg_t0 to now at the old current
    function automatic void advance(real h);
        foreach (y[k])
            if (k == zero_mode) y[k] += beta[k] * i_now * h;
            else y[k] = y[k] * $exp(-l[k] * h) + beta[k] * i_now * (1 - $exp(-l[k] * h)) / l[k];
    endfunction

    function automatic void publish();
        int other[2];
        int n;
        seg_t0 = rnm::now();
        v1 = node(1);
        vctrl = node(2);
        n = 0;
        foreach (l[k])
            if (k != zero_mode) begin
                other[n] = k;
                n++;
            end
        // final values of the decaying modes, the ramp of the zero mode
        seg_p = to_node[2][zero_mode] * y[zero_mode];
        seg_q = to_node[2][zero_mode] * beta[zero_mode] * i_now;
        foreach (other[j]) seg_p += to_node[2][other[j]] * beta[other[j]] * i_now / l[other[j]];
        seg_r1 = to_node[2][other[0]] * (y[other[0]] - beta[other[0]] * i_now / l[other[0]]);
        seg_r2 = to_node[2][other[1]] * (y[other[1]] - beta[other[1]] * i_now / l[other[1]]);
        seg_l1 = l[other[0]];
        seg_l2 = l[other[1]];
        seg_id++;
    endfunction

    always @(current, pre) begin
        advance(rnm::now() - seg_t0);
        i_now = current;
        pre_now = pre;
        if (pre_now != 2'd0) begin
            i_now = 0.0;
            set_nodes(preset_v[pre_now - 1]);
        end
        publish();
    end

endmodule
