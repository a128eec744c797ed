python3 -m puktrim.post system
