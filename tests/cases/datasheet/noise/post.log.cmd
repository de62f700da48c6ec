cd /project && bash -e -o pipefail -c 'python3 scripts/noise_post.py --phase amp:2 --sampled 2e-12:0.5e-12'
