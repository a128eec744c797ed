trim range and step, the OTA with its DAC and reference in unity feedback at held codes
.include trim.inc
