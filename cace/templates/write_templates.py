# CACE templates of the amplifier's benches
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from inclay import datasheet  # noqa: E402


def main():
    sheet = datasheet.check()
    for parameter, body in sheet["parameters"].items():
        path = datasheet.TEMPLATES / body["tool"]["ngspice"]["template"]
        path.write_text(datasheet.template_text(parameter, body))
        print(f"write_templates: {path.relative_to(datasheet.ROOT)}")


if __name__ == "__main__":
    main()
