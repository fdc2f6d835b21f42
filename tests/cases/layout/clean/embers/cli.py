def main(argv, studies):
    return 0
