+ stray = 1
.param after = 2
