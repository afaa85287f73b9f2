"""The fold_slice layout: device blocks, top-level placement and routing, and its checks."""
