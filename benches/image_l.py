import sys
from pathlib import Path

# benches run inside the tree that signoff copied, so fern comes from here
sys.path.insert(0, str(Path.cwd()))

from fern.common import single_thread_blas  # noqa: E402

single_thread_blas()

from fern.imagecheck import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(["--jobs", "1", "locked"]))
