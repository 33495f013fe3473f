# ------------------------------------------------------------------------------
# tables.py : writes tables in the ngspice wrdata format for the tests
# ------------------------------------------------------------------------------


def write_table(path, names, columns):
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path
