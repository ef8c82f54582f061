/work/wt-mon/target/release/deps/by_address-793ed81a5adf6b92.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/by_address-1.2.1/src/lib.rs

/work/wt-mon/target/release/deps/libby_address-793ed81a5adf6b92.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/by_address-1.2.1/src/lib.rs

/work/wt-mon/target/release/deps/libby_address-793ed81a5adf6b92.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/by_address-1.2.1/src/lib.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/by_address-1.2.1/src/lib.rs:
