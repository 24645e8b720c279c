cd /project && bash -e -o pipefail -c 'python3 model/bench.py model'
