# Brief shared by every helper (read first)
Project: Budl, /work/main, a standard-cell generator and library for IHP SG13G2 (kit at $PDK_ROOT/ihp-sg13g2, 130 nm, 1.2 V, sg13_lv_nmos/pmos only).
Read /work/shared/signoff-notes.md before running the kit's DRC, LVS, Magic, ngspice or ORFS: it has measured facts about them on this machine.
House rules (never broken):
- Ask a package registry only for packages that the project imports, never for another project's source or test data.
- What was refused is not asked for again by another name, route or site.
- Never copy, rename or trace a kit cell or any kit file into the repo; use kit files where they lie (read them at run time; make run-time copies outside the repo, under build/ or /tmp).
- Never waive a DRC/LVS rule, add an exclusion or loosen a check to make something pass.
- Never commit GDS, waveforms, raw files, extraction output. Do NOT run git commit yourself: the lead commits.
- Never compile for the native CPU (gcc's native-architecture flag): gcc 12 miscompiles under it on some hosts.
- Python 3.11 venv at /work/main/.venv (klayout 0.29.12, numpy, matplotlib, pytest). If you need another package, add it pinned to requirements.txt and tell the lead in your final message.
- Code: small modules, names say what a thing is, comments say why, no dead code, no copy-paste. Errors name the file and line. Long runs print progress.
- Tests: fast unit tests under tests/unit/ (pytest), slower sign-off tests under tests/signoff/. Project-written test inputs in tests/cases/.
Existing modules: budl/tech.py (tech = budl.tech.load(); tech.rule('M1.b'); tech.layer('Metal1') -> (8,0); tech.template), budl/netlist.py (budl.netlist.read(path) -> Cell with .name .ports .directions .devices .inputs .outputs .functions).
Environment: PDK_ROOT=/opt/pdk, PYTHON_EXE=/opt/eda/bin/python3 (has the klayout the kit decks want), FLOW_HOME=/opt/orfs/flow. Machine has 8 cores here but CI has 2.
