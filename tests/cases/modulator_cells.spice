* No cells in the stand-in
