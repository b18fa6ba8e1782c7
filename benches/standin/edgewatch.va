// Fine time steps while a rising edge travels from one node to another
//
// The settling run's maximum step is 200 ps, and the receiver's and DTC's ramps before refd
// rises were taken in a few long steps: delays read up to 41 ps short and 21 ps long at tt and
// 83 ps short at ss, in bands of neighbouring codes. Bounding the step from the edge of ref_in
// to the edge of refd brings them within about 1 ps. Only the rising edge is watched, because
// the falling one reaches no comparison and the nodes settle long before the next rise. The
// probe draws no current.
`include "disciplines.vams"

module edgewatch(in, out, ref);
    inout in, out, ref;
    electrical in, out, ref;
    parameter real fine = 10e-12;     // s, step while the edge is on its way
    parameter real vin = 0.3;         // V, the input has started to rise
    parameter real vout = 0.6;        // V, the output has not risen yet

    analog begin
        if (V(in, ref) > vin && V(out, ref) < vout)
            $bound_step(fine);
    end
endmodule
