python3 -m puktrim.post calibrate_offset
