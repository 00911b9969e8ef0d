import pytest

from licq import coupling

NETLIST = """* licq_comparator, extracted
.subckt other a b
C0 out cmpp 9f
.ends
.subckt licq_comparator vdd vss en ready cmpp cmpn out hold
X0 out dec vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
C0 out cmpp 0.25f
C1 cmpp out 1.5e-16
C2 dec cmpn
+ 30a
C3 fin_p cmpn 0.002p $ from the shield gap
C4 cmpp vss 3.6f
.ends
"""


def test_known_coupling(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    figures = coupling.coupling(path)
    assert figures[("out", "cmpp")] == pytest.approx(0.4)
    assert figures[("dec", "cmpn")] == pytest.approx(0.03)
    assert figures[("fin_p", "cmpn")] == pytest.approx(2.0)
    assert figures[("out", "cmpn")] == 0.0
    assert figures[("fin_n", "cmpp")] == 0.0


def test_printed_figures(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert coupling.main(["coupling", str(path)]) == 0
    assert "coupling_out_cmpp_ff = 0.4\n" in capsys.readouterr().out


def test_missing_netlist(tmp_path):
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(tmp_path / "cells.spice")
    assert coupling.main(["coupling", str(tmp_path / "cells.spice")]) == 1


@pytest.mark.parametrize("text", [
    NETLIST.replace("0.25f", "0.2.5f"),
    NETLIST.replace("C4 cmpp vss 3.6f", "C4 cmpp vss"),
    NETLIST.replace(".subckt licq_comparator", ".subckt licq_sampler"),
    NETLIST.rstrip().rsplit("\n", 1)[0],
])
def test_garbled_netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(path)


def test_no_netlist_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main(["coupling"]) == 1
