* statements, continuations and comments for the card reader tests

.param alpha = 1.5 beta={2*alpha}  ; trailing comment
+ gamma = 'alpha+beta'
*  a comment line between a statement and its continuation
+ delta=4e-3 $ inline comment

+ Epsilon = {sw_x + 1}
.option scale = 1.0
.param zeta=7 $ dropped=1
