"""quiet-slice: a secure (SABL) cell library for IHP SG13G2, drawn from one rule table."""
