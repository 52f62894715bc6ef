"""genpadrx: receive pad front end of a 10 Gb/s link on IHP SG13G2; product code (sizing tool)."""
