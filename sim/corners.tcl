# Corners are data: the runner crosses these axes; no bench is copied per corner.
# Corner name: <process>_<temperature>_<supply>, e.g. ss_0_low.
set processes    {tt ss ff sf fs}
set temperatures {0 27 80}
set supplies     {low 1.62 nom 1.80 high 1.98}
set typical      tt_27_nom
# Short form (make test, CI): typical, the slow-cold-low and fast-hot-high extremes,
# and the skewed corners cold at low supply, where headroom and phase margin are worst
# (hand analysis, doc/hand-analysis.md).
set short        {tt_27_nom ss_0_low ff_80_high sf_0_low fs_0_low}
# Benches that run only at the typical corner of a form
set typical_only {mc}
# Benches that run on the schematic only: the OTA on fixed rails has no regulator
set schematic_only {ota_fixed}
# Runs of the fixed-seed mismatch Monte Carlo in each form
# Fault form (planted faults in CI): typical and the two extremes; a planted fault must fail
# its row at one of them at least
set fault        {tt_27_nom ss_0_low ff_80_high}
set mc_runs      {short 100 fault 30 full 200}
