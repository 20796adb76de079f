from package.nothing import value
