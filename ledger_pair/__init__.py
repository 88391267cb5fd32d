"""Read-path cells for IHP SG13G2, generated from one sizing record."""
