"""Helpers shared by the tests of scampmeas' command-line measurements."""
import numpy as np


def run_main(main, argv, capsys):
    """(exit status, figures printed as 'name = value', stdout, stderr) of
    main(argv), with every argument passed as a string."""
    rc = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    figs = {a: float(b) for a, b in (s.split(" = ") for s in out.splitlines() if " = " in s)}
    return rc, figs, out, err


def square_clock(t, period, vdd):
    """CLK low in the first half of each period, high in the second (edges of
    one time step)."""
    ph = np.mod(t, period)
    return np.where((ph >= period / 2) & (ph < period - 1e-9), vdd, 0.0)
