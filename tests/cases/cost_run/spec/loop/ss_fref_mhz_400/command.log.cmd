cd /project && bash -e -o pipefail -c 'python3 benches/loop.py'
