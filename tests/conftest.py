import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "benches"))
sys.path.insert(0, os.path.join(root, "scripts"))
sys.path.append(root)
