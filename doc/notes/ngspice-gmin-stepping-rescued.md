# Lane prerun refused after a rescued gmin stepping

## What failed

The lane at ss (`signoff sim signoff/ancor.toml lane --corner ss`) stopped after the offset search with "ngspice failed on prerun.sp (exit 0; failed gmin stepping)". The transient had run to the end and written its waveforms.

## Cause

The operating point of the prerun deck at ss does not converge by plain Newton iteration. ngspice then tries dynamic gmin stepping, which failed, and true gmin stepping, which completed:

```
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
```

True gmin stepping ends with gmin at its normal value, so the operating point it finds is a real solution of the circuit. The log reader in ancor/ngspice.py refused any line that said "gmin stepping failed", whatever came after it.

## Fix

A failed stepping now counts only when no later stepping of the same operating point completes. ngspice's fallback to a transient operating point, which it takes when every stepping has failed, is still refused on its own. tests/test_ngspice.py covers the rescued case, a source stepping that completes after both gmin steppings fail, and the three cases that must still fail.

With the fix, the same ss prerun and the ss lane run both pass the log reader. Each still starts its operating point with a failed dynamic gmin stepping that true gmin stepping completes.
