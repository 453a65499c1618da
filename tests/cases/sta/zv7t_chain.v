// A small netlist of zv7t cells for the STA check (mk/char.mk, kit/char/sta.tcl):
// in -> inv_1 -> inv_2 -> buf_2 -> inv_4 -> out, the two tie cells, and the physical-only
// tap and fill cells (no signal pins), which must link from the Liberty too.
module zv7t_chain (in, out, hi, lo);
    input in;
    output out, hi, lo;
    wire n1, n2, n3;
    zv7t__inv_1 u1 (.A(in), .Y(n1));
    zv7t__inv_2 u2 (.A(n1), .Y(n2));
    zv7t__buf_2 u3 (.A(n2), .X(n3));
    zv7t__inv_4 u4 (.A(n3), .Y(out));
    zv7t__tiehi t1 (.HI(hi));
    zv7t__tielo t0 (.LO(lo));
    zv7t__tap tap0 ();
    zv7t__fill_1 f1 ();
    zv7t__fill_2 f2 ();
    zv7t__fill_4 f4 ();
endmodule
