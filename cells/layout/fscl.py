"""Generator input for the FSCL family, built with ug130.diff.Diff from the pieces in
ug130.layout.  Device sizes come from tech/sizing.toml (ug130.diff.F); nothing is retyped here."""
from ug130.diff import F, Diff, pair_seq, row_y, tail_seq


def fscl_buf_1(name):
    """FSCL buffer/inverter (thesis Fig. 2.1/2.2): X = A, X_N = not A."""
    assert F["nf_pair"] == 2 and F["nf_load"] == 1 and F["nf_src"] == 1, "pieces written for 2 pair fingers"
    d = Diff(name)
    d.nstrip(tail_seq(F["nf_tail"], F["l_tail"]), F["w_tail"])
    d.nstrip(pair_seq("S", "A", "X_N", "A_N", "X", F["l_pair"]), F["w_pair"], align="X_N")
    d.nstrip(["X_N", ("X_N", F["l_load"]), "VGND", ("X", F["l_load"]), "X"], F["w_load"])
    d.build([(["X", ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), "X_N"], F["w_src"])])
    d.track("S", row_y(1), d.ncols("S"))
    d.diode("X")
    d.diode("X_N")
    d.output_li("X", row_y(6))
    d.output_met1("X_N", row_y(7))
    d.input_pin("A")
    d.input_pin("A_N")
    d.bias("VBN", "n")
    d.bias("VBP", "p")
    return d.c
