| kr_dco | 812 um2 | estimate |