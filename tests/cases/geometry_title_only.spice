* inputiso1p_1 with its title line alone
