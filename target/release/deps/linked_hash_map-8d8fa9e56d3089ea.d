/work/wt-mon/target/release/deps/linked_hash_map-8d8fa9e56d3089ea.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/linked-hash-map-0.5.6/src/lib.rs

/work/wt-mon/target/release/deps/liblinked_hash_map-8d8fa9e56d3089ea.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/linked-hash-map-0.5.6/src/lib.rs

/work/wt-mon/target/release/deps/liblinked_hash_map-8d8fa9e56d3089ea.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/linked-hash-map-0.5.6/src/lib.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/linked-hash-map-0.5.6/src/lib.rs:
