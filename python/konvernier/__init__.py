"""konvernier measurement scripts: raw files, edges, the code equation and the figures."""
