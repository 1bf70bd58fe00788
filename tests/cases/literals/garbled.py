def broken(:
    return 0.74
