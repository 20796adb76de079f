def helper():
    from . import third
    return third.VALUE
