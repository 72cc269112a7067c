"""The rawfile cases: ngspice 45 on rc.cir (an RC low-pass, no kit models), and broken copies."""

import pathlib
import subprocess

HERE = pathlib.Path(__file__).resolve().parent


def main() -> None:
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=HERE, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    ascii_ = (HERE / "rc_ascii.rawfile").read_bytes()
    binary = (HERE / "rc_binary.rawfile").read_bytes()

    tran = ascii_.index(b"Plotname: Transient Analysis")
    # cut in the middle of a number of the tran plot
    point = ascii_.index(b"\n 17\t", tran) + 1
    (HERE / "rc_ascii_truncated.rawfile").write_bytes(ascii_[: point + 12])

    # the last 100 bytes of the ac binary block gone
    (HERE / "rc_binary_truncated.rawfile").write_bytes(binary[:-100])

    p5 = ascii_.index(b"\n 5\t", tran) + 1
    line2 = ascii_.index(b"\n\t", p5) + 1          # variable 1 of point 5
    end2 = ascii_.index(b"\n", line2)
    garbled = ascii_[:line2] + b"\tgarbage" + ascii_[end2:]
    (HERE / "rc_ascii_garbled.rawfile").write_bytes(garbled)

    # the tran header says 5 variables but lists 4
    tran_b = binary.index(b"Plotname: Transient Analysis")
    head = binary[:tran_b] + binary[tran_b:].replace(
        b"No. Variables: 4", b"No. Variables: 5", 1)
    (HERE / "rc_binary_garbled.rawfile").write_bytes(head)


if __name__ == "__main__":
    main()
