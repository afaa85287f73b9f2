A coarse table of nfet_01v8_lvt and the res_high_po units at tt for tests/test_tables.py, written by

    python3 -m gerfold tables --out tests/cases/tables --grid coarse --corners tt --devices sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41
