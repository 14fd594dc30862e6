import sys
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
sys.path.insert(0, str(Path.cwd()))

from fern.common import single_thread_blas  # noqa: E402

single_thread_blas()

# the locked grid alone prints the figures of the image_l row, and the range study would run for minutes first
MODES = ("locked",)


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    mode = " ".join(words) if words else MODES[0]
    if mode not in MODES:
        sys.exit(f"image_l: mode {mode!r} is not allowed, the bench runs {' or '.join(MODES)}")

    from fern.imagecheck import main as imagecheck

    return imagecheck(["--jobs", "1", mode])


if __name__ == "__main__":
    sys.exit(main())
