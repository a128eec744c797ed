trim range and step, the OTA with its DAC and reference in unity feedback at held codes
* Kind analog supplies only the drawn cells.
.include ../cells/puktrim_bias.spice
.include ../cells/puktrim_cmfb_sense.spice
.include trim.inc
