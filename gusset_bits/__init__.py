"""gusset-bits: double-height PUF, random-bit and tamper-sensor cells for IHP SG13G2."""
