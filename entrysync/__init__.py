"""entrysync: clock-domain-crossing synchroniser and reset cells for IHP SG13G2."""
