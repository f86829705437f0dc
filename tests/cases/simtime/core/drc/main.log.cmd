cd drc && klayout -b -r sg13g2.drc -rd input=core.gds -rd report=main.lyrdb -rd top_cell=core -rd thr=4 -rd threads=4
