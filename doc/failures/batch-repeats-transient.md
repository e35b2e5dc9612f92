# Benches ran their transient twice

A deck with both a `.tran` card and `run` in its `.control` section ran the whole transient a second
time in batch mode after the control script ended. The quadrature bench took twice its CPU time and
the macro bench kept running for another six minutes after it had written its figures.

Fix: every deck that runs its analysis from `.control` ends the script with `quit`.
