cd . && signoff run signoff/rocap.toml --out faults/sh_wrong_phase/run -j 8 --items=main_typ
