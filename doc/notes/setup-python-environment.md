# Set-up: a Python environment of the project's own

## Seen

On a clean clone of commit 2a709f4 with an empty HOME and the distribution's Python 3.13.5 first on the path, `make deps` stopped at once with exit 2 (2026-12-24). The distribution's Python has numpy but no pytest, and pip refused to install into it because it is externally managed. Every CI run had passed until then only because the Python that these machines put first on the path already held the packages, or took a pip install. `make layout` also ran its script without `deps`.

## Cause

`make deps` installed with pip into whatever `python3` came first on the path, and signoff runs each bench command and post-processing script (`python3 -m krinor...`) through bash in the project's root with the caller's environment, so those found the same Python.

## Fix

`make deps` now makes a virtual environment in `build/venv` from the first `python3` on the path and installs the versions pinned in `requirements.txt` into it. Every target runs its Python from there, the layout is drawn only after it, and `make signoff` and `.ci/run` put `build/venv/bin` first on the path before `signoff run`. `.ci/run` installs `python3-venv` where `python3 -m venv` is missing.

On a clean clone of commit 6845181 in the same environment, `make deps build test` made the environment, drew the layout and passed 431 tests in 76 s (`runs/ci-cpu.md`). The `reset` bench and the layout fault of `signoff/kr_presc_nor.toml` then ran through signoff with the environment first on the path. The fault's build, which signoff runs in its own copy of the tree, used the environment's Python, as the kit's psutil warning in its log shows (the other Pythons of the machine have psutil).

Note that the distribution's Python also has numpy 2.2.4 and the KLayout 0.30.8 module of the distribution's package, so the bench scripts would run without the environment, but on other versions than the pinned numpy 2.4.6 and klayout 0.30.12. The kit's PCell library warns that psutil is missing when it runs in the environment. It only uses psutil to look for a KLayout process among its parents, which it does not find from a script either way, and the drawn geometry is the same as from the machine's own Python (compared with `klayout.db.LayoutDiff`).
