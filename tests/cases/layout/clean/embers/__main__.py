import sys

from embers import cli
from embers.studies import commands

sys.exit(cli.main(None, commands))
