cell INVHV_X1 corner {unbalanced
