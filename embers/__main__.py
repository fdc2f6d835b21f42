import sys

from embers import cli
from embers.studies import commands


def main(argv=None):
    return cli.main(argv, commands)


if __name__ == "__main__":
    sys.exit(main())
