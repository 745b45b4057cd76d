import os
import sys
import tempfile
import threading
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spicerun as sr  # noqa: E402


class TestSpiceinit(unittest.TestCase):
    def test_side_by_side_writers_never_expose_a_partial_file(self):
        d = tempfile.mkdtemp()
        sr.spiceinit(d)
        path = os.path.join(d, ".spiceinit")
        whole = open(path).read()
        self.assertIn("osdi ", whole)
        stop, seen = threading.Event(), []

        def write():
            while not stop.is_set():
                sr.spiceinit(d)

        writers = [threading.Thread(target=write) for _ in range(3)]
        for w in writers:
            w.start()
        for _ in range(3000):
            seen.append(open(path).read())
        stop.set()
        for w in writers:
            w.join()
        self.assertTrue(all(s == whole for s in seen))
        self.assertEqual(sorted(os.listdir(d)), [".spiceinit"])


if __name__ == "__main__":
    unittest.main()
