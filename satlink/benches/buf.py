# Bench of satlink_buf_1
import sys

from satlink.benches import cml

if __name__ == "__main__":
    sys.exit(cml.main("satlink_buf_1"))
