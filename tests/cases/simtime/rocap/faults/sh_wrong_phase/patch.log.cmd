cd . && patch -p1 --batch --forward -i tests/faults/sh_wrong_phase.patch
