import math

from package.second import helper
