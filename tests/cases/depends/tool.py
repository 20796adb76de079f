import os
import sys

from package import first
